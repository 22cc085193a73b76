* heir_gm transconductance against the core resistor
.include bias_loads.sp
.include ../cells/heir_vcm.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1

xb vdd 0 vbp vbn pd heir_bias
rpd pd 0 1k
xvcm vcm vbn pd vdd 0 heir_vcm

* bench loads of the bias outputs; the meter's four vbp units carry one unit current
xloads vdd vbp vbn lp ln meas bias_loads
vlp lp 0 1.0
vln ln 0 0.3
vmeas meas 0 {0.6*vdd}

vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k

* outputs held at vcm, so the output currents are read short-circuited; the
* controlled loads sit at a plain gate bias because no common-mode loop is needed
xdut inp inn outp outn vbp vbn vcmfb vdd 0 heir_gm
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
voutp holdp outp 0
voutn holdn outn 0
vcontrol vdd vcmfb 1.1

.control
op
let unit_ua = 1e6 * i(vmeas)
let source = v(xb.src)
let r_kohm = 1e-3 * source / (4e-6 * unit_ua)
echo "unit_ua = $&unit_ua"
echo "r_kohm = $&r_kohm"

ac lin 1 1k 1k
let gm = abs((i(voutp) - i(voutn)) / (v(inp) - v(inn)))
let gm_us = 1e6 * gm
let gm_r = gm * op1.source / (1e-6 * op1.unit_ua)
echo "gm_us = $&gm_us"
echo "gm_r = $&gm_r"
.endc
.end
