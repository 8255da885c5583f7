Salquad dac steps: tail currents over the 32 f0 codes at Q code 3, the banks fed by the bias block
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice
.include ../cells/salquad_dac.spice
.include include/pins.inc

vsup vdd 0 {vdd}
XB vdd 0 q_0 q_1 q_2 pd ib ibq ibo ibv vcasp vcasn vcaso salquad_bias
XV vdd 0 ibv vcm salquad_vcm
XDUT vdd 0 ib ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd t1 t2 t3 ta to cfb salquad_dac


* the core's tail nodes, held near their operating point
vt1 t1 0 0.2
vt2 t2 0 0.2
vt3 t3 0 0.2
vta ta 0 0.2
vto to 0 0.2
vcf cfb 0 0.2

.control
let current = vector(6 * 32)

* every f0 code through the pin drivers
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let index = 0
  foreach tail vt1 vt2 vt3 vta vto vcf
    let current[32 * index + code] = -i($tail)
    let index = index + 1
  end
  destroy
  let code = code + 1
end

* largest departure of a code step from the mean step, in steps
let step_error = 0
let index = 0
foreach tail t1 t2 t3 ta to cfb
  let first = 32 * index
  let last = first + 31
  let steps = current[first + 1, last] - current[first, last - 1]
  let mean = (current[last] - current[first]) / 31
  let error = vecmax(abs(steps - mean)) / mean
  echo "step error of $tail: $&error steps"
  if error > step_error
    let step_error = error
  end
  let index = index + 1
end

* each tail against ota1's at the 1 mhz code
let t1_ua = 1e6 * current[18]
let ratio_t2 = current[32 + 18] / current[18]
let ratio_t3 = current[64 + 18] / current[18]
let ratio_ta = current[96 + 18] / current[18]
let ratio_to = current[128 + 18] / current[18]
let ratio_cfb = current[160 + 18] / current[18]
print t1_ua ratio_t2 ratio_t3 ratio_ta ratio_to ratio_cfb step_error
.endc
.end
