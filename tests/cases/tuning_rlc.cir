Series rlc band-pass whose f0 and q follow the f0 code, for the tuning bench's control block
.param code=18 f0base=150k f0step=40k qbase=1 qstep=0.01
.param f0hz={f0base + f0step * code}
.param qval={qbase + qstep * code}
.param lval=10u
.param cval={1 / ((2 * 3.14159265 * f0hz) ** 2 * lval)}
.param rval={sqrt(lval / cval) / qval}
v1 in 0 dc 0 ac 1
l1 in mid {lval}
c1 mid out {cval}
r1 out 0 {rval}
