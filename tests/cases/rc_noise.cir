rc lowpass output noise
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
noise v(out) v1 dec 20 1 1g
setplot noise1
set filetype=binary
write rc_noise.raw all
.endc

.end
