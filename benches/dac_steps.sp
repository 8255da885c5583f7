Salquad dac steps: tail currents over the 32 f0 codes, the bank fed by the bias block
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice

vsup vdd 0 {vdd}
XB vdd 0 ib ibv vcasp vcasn vcaso salquad_bias
XV vdd 0 ibv vcm salquad_vcm
XDUT vdd 0 ib f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb salquad_dac

* the core's tail nodes, held near their operating point
vt1 t1 0 0.2
vt2 t2 0 0.2
vt3 t3 0 0.2
vta ta 0 0.2
vto to 0 0.2
vcf cfb 0 0.2

* code pins at vdd or 0 through 1 kohm, the f0 code swept, q code 3
vcode code 0 0
bf0 pf0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bf1 pf1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bf2 pf2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bf3 pf3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bf4 pf4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rf0 pf0 f0_0 1k
rf1 pf1 f0_1 1k
rf2 pf2 f0_2 1k
rf3 pf3 f0_3 1k
rf4 pf4 f0_4 1k
rq0 vdd q_0 1k
rq1 vdd q_1 1k
rq2 0 q_2 1k

.control
save i(vt1) i(vt2) i(vt3) i(vta) i(vto) i(vcf)
dc vcode 0 31 1

* largest departure of a code step from the mean step, in steps
let worst = 0
foreach tail vt1 vt2 vt3 vta vto vcf
  let current = -i($tail)
  let step = (current[31] - current[0]) / 31
  let error = vecmax(abs(current[1,31] - current[0,30] - step)) / step
  echo "step_error_$tail = $&error"
  if error > worst
    let worst = error
  end
end
let t1_ua = -1e6 * i(vt1)[18]
let step_error = worst
print t1_ua step_error
.endc
.end
