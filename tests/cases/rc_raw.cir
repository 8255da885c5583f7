rc lowpass written as binary and ascii raw files
v1 in 0 dc 0 ac 1 sin(0 0.5 1k)
r1 in out 1k
c1 out 0 159.155n

.control
set num_threads=1
ac dec 10 10 100k
tran 10u 2m
set filetype=binary
write rc_binary.raw ac1.all tran1.all
set filetype=ascii
write rc_ascii.raw ac1.all tran1.all
.endc

.end
