series rlc bandpass, output across r
v1 in 0 dc 0 ac 1
l1 in mid 10u
c1 mid out 2.533n
r1 out 0 62.83

.control
set num_threads=1
ac dec 50 10k 100meg
set filetype=binary
write rlc_bandpass.raw all
.endc

.end
