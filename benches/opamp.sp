tobrel_opamp alone at its three operating points: sensing core, sampling buffer, integrator
* Each op-amp is closed at DC only, by a servo (1 GOhm into 1 F on inn): above ~1e-9 Hz the loop
* is open, so v(out)/v(inp) is the open-loop gain with the real load of each use. Every ib comes
* from tobrel_bias (its outputs ib_c0, ib_f0, ib_f1, ib_i), powered with the core point.
* Figures: gain_db (worst DC gain of all points), offset_uv_per_v (core point, VDDA 2.7 -> 3.6 V for
* the op-amp, its bias and its Kuijk load together), and as information ugf_*_mhz / pm_*_deg of each
* use's loop gain (core beta = 0.1, buffers beta = 1, integrator beta = C_I/(C_I+C_S)), the idle
* currents from a transient and the power-down current of one op-amp.
* rshunt: 1 TOhm from every node to ground (pA at most) lets the operating point of the bias with
* op-amps converge at ss_cold; without it ngspice fell back to a transient op in a wrong state.
.option rshunt=1e12
.include spice/tobrel_opamp.spice
.include spice/tobrel_bias.spice
.include spice/tobrel_kuijk.spice

* ---------------- bias: one tobrel_bias on the core point's supply
vac vdda_c 0 {vdd}
vpdb pdsb 0 0
rpdb pdb pdsb 10k
xb vdda_c 0 pdb ib_c ibd ibd ib_f ib_l ib_i ibd vcm_ref bias_ok tobrel_bias
* the two unused core outputs and the vcm driver's sink into a stand-in of an op-amp's ib pin (0.9 V below vdda)
vdum vdda_c ibd 0.9

* ---------------- core point: inputs at V_BE, out held at 1.19 V (V_REF) into the real Kuijk network
vmc vdda_c vdda_co 0
vpdc pds_c 0 0
rpdc pd_c pds_c 10k
* input common mode from a diode-connected npn13G2 at 4 uA (V_BE of the core, tracks temperature)
vvb vbs 0 {vdd}
ivb vbs vbe 4u
xqv vbe vbe 0 0 npn13G2 Nx=1
vin_c vbe inps_c dc 0 ac 1
rin_c inps_c inp_c 10k
xc inp_c inn_c out_c ib_c pd_c vdda_co 0 tobrel_opamp_w
* servo: at DC inn = out - 1.19 V + V_BE, so out settles at 1.19 V minus the input offset
bsh_c sh_c 0 v = v(out_c) - 1.19 + v(vbe)
rsv_c sh_c inn_c 1g
csv_c inn_c 0 1
vmk out_c outk 0
xk vdda_c 0 pd_c outk ka kb tobrel_kuijk

* ---------------- buffer points: unity gain, 0.5 pF sampling plate + 0.1 pF wiring
* high input (V_REF buffer, 1.3 V) and low input (V_BE buffer, 0.45 V)
vaf vdda_f 0 {vdd}
vpdf pds_f 0 0
rpdf pd_f pds_f 10k
vin_f inps_f 0 dc 1.3 ac 1
rin_f inps_f inp_f 10k
xf inp_f inn_f out_f ib_f pd_f vdda_f 0 tobrel_opamp_w
rsv_f out_f inn_f 1g
csv_f inn_f 0 1
xcs_f out_f 0 cap_cmim w=18.3u l=18.3u
cw_f out_f 0 100f

val vdda_l 0 {vdd}
vpdl pds_l 0 0
rpdl pd_l pds_l 10k
vin_l inps_l 0 dc 0.45 ac 1
rin_l inps_l inp_l 10k
xl inp_l inn_l out_l ib_l pd_l vdda_l 0 tobrel_opamp_w
rsv_l out_l inn_l 1g
csv_l inn_l 0 1
xcs_l out_l 0 cap_cmim w=18.3u l=18.3u
cw_l out_l 0 100f

* ---------------- integrator point: inputs at vcm 1.15 V, C_I 1 pF to a node with C_S 0.5 pF
vai vdda_i 0 {vdd}
vpdi pds_i 0 0
rpdi pd_i pds_i 10k
vin_i inps_i 0 dc 1.15 ac 1
rin_i inps_i inp_i 10k
xi inp_i inn_i out_i ib_i pd_i vdda_i 0 tobrel_opamp_w
rsv_i out_i inn_i 1g
csv_i inn_i 0 1
xci_i out_i ni cap_cmim w=25.8u l=25.8u
xcs_i ni 0 cap_cmim w=18.3u l=18.3u
rni ni 0 1g
cw_i out_i 0 20f

* ---------------- power-down: pd at vdda through 10 kOhm, ib left to the op-amp (the bias is off too)
vap vdda_p 0 {vdd}
rpdp pd_p vdda_p 10k
xp inpp inpp out_p ib_p pd_p vdda_p 0 tobrel_opamp_w
rinp inpp 0 10k

* wrapper: the cell with its ports in the order of the file
.subckt tobrel_opamp_w inp inn out ib pd vdda vss
x1 vdda vss inp inn out ib pd tobrel_opamp
.ends

.control
save vmk#branch out_c out_f out_l out_i inp_c inn_c inp_f inn_f inp_l inn_l inp_i inn_i vmc#branch vaf#branch val#branch vai#branch vap#branch
* idle currents from a transient (the operating point first, then 20 us of settling)
tran 50n 20u
meas tran i_core avg vmc#branch from=15u to=20u
meas tran i_buf avg vaf#branch from=15u to=20u
meas tran i_int avg vai#branch from=15u to=20u
meas tran i_pd avg vap#branch from=15u to=20u
let icore_ua = i_core*1e6
let ibuf_ua = -i_buf*1e6
let iint_ua = -i_int*1e6
let ipd_na = -i_pd*1e9
echo "idle_core_ua = $&icore_ua"
echo "idle_buffer_ua = $&ibuf_ua"
echo "idle_integrator_ua = $&iint_ua"
echo "pd_current_na = $&ipd_na"
let vo = out_c[length(out_c)-1]
echo "out_core_v = $&vo"
let ik = vmk#branch[length(vmk#branch)-1]*1e6
echo "kuijk_load_ua = $&ik"
* open-loop gain and each use's loop gain
ac dec 20 0.01 1g
let gc = db(v(out_c)/v(inp_c))
let gf = db(v(out_f)/v(inp_f))
let gl = db(v(out_l)/v(inp_l))
let gi = db(v(out_i)/v(inp_i))
let pc = 180/pi*cph(v(out_c)/v(inp_c))
let pf = 180/pi*cph(v(out_f)/v(inp_f))
let pl = 180/pi*cph(v(out_l)/v(inp_l))
let pi_ = 180/pi*cph(v(out_i)/v(inp_i))
meas ac g0c find gc at=0.1
meas ac g0f find gf at=0.1
meas ac g0l find gl at=0.1
meas ac g0i find gi at=0.1
echo "gain_core_db = $&g0c"
echo "gain_buffer_hi_db = $&g0f"
echo "gain_buffer_lo_db = $&g0l"
echo "gain_integrator_db = $&g0i"
let gw = min(vecmin(g0c), vecmin(g0f))
let gw = min(gw, vecmin(g0l))
let gw = min(gw, vecmin(g0i))
echo "gain_db = $&gw"
* loop gain crossings: core beta 0.1 (A = 20 dB), buffers 1 (0 dB), integrator 2/3 (3.52 dB)
meas ac fuc when gc=20 fall=1
meas ac phc find pc at=fuc
meas ac fuf when gf=0 fall=1
meas ac phf find pf at=fuf
meas ac ful when gl=0 fall=1
meas ac phl find pl at=ful
meas ac fui when gi=3.52 fall=1
meas ac phi find pi_ at=fui
let ugfc = fuc/1e6
let ugff = fuf/1e6
let ugfl = ful/1e6
let ugfi = fui/1e6
let pmc = 180 + phc
let pmf = 180 + phf
let pml = 180 + phl
let pmi = 180 + phi
echo "ugf_core_mhz = $&ugfc"
echo "pm_core_deg = $&pmc"
echo "ugf_buffer_hi_mhz = $&ugff"
echo "pm_buffer_hi_deg = $&pmf"
echo "ugf_buffer_lo_mhz = $&ugfl"
echo "pm_buffer_lo_deg = $&pml"
echo "ugf_integrator_mhz = $&ugfi"
echo "pm_integrator_deg = $&pmi"
* offset change with VDDA at the core point: op-amp, bias and Kuijk network swept together.
* The sweep starts at 2.6 V and its first point is discarded (without rshunt that point was a
* failed operating point, the bias 50 % high).
dc vac 2.6 3.6 0.1
let os = v(inp_c) - v(inn_c)
let os27uv = os[1]*1e6
let dos = abs(os[10] - os[1])/0.9*1e6
echo "offset_core_uv = $&os27uv"
echo "offset_uv_per_v = $&dos"
let icc = vmc#branch*1e6
let ic27 = icc[1]
let ic36 = icc[10]
echo "core_current_2v7_ua = $&ic27"
echo "core_current_3v6_ua = $&ic36"
.endc
.end
