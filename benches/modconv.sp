modconv: whole modulator converting one core's fixed V_BE and V_REF (N = 256 after 16 reset cycles)
.include spice/tobrel_lvlup.spice
.include spice/tobrel_lvldn.spice
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_mux.spice
.include spice/tobrel_sc.spice
.include spice/tobrel_comparator.spice
.include spice/tobrel_clkgen.spice
.include spice/tobrel_modulator.spice

* KLU: the SPARSE solver finds no operating point for the clock generator. rshunt 1e12 (a
* 1 TOhm leak on every node, 1 nA at most, 0.0003 LSB) and a 2 ns maximum step: without them
* the transient stops with "timestep too small" just as phi2 closes (doc/design-notes.md)
.option klu rshunt=1e12

vdda va 0 {vdd}
vddc vd 0 {vdd_core}

* controls as rtl/tobrel_ctrl.sv launches them: CLK rises at R_k = 26 + k us and falls at F_k,
* half a cycle later; run, rst and sel leave falling-edge registers 1 ns after F, and the clock
* enable opens at F0 and closes at F_N (N = 256), so a_clk pulses at R1..RN and run stays high
* one cycle longer. a_on and a_rst are high from the start because the wake-up is the wakeup
* bench's; sel0 at F_-16 gives the 16 settle cycles.
vclk ck0 0 pulse(0 {vdd_core} 1u 2n 2n 498n 1u)
ven en0 0 pwl(0 0 26.503u 0 26.504u 1 282.503u 1 282.504u 0)
bclk o_clk 0 v=v(ck0)*v(en0)
rclk o_clk a_clk 1k
von on0 0 {vdd_core}
ron on0 a_on 1k
vsel0 s00 0 pwl(0 0 10.501u 0 10.502u {vdd_core})
rsel0 s00 a_sel0 1k
vsel1 s10 0 0
rsel1 s10 a_sel1 1k
vsel2 s20 0 0
rsel2 s20 a_sel2 1k
vrst rs0 0 pwl(0 {vdd_core} 26.501u {vdd_core} 26.502u 0 283.501u 0 283.502u {vdd_core})
rrst rs0 a_rst 1k
vrun ru0 0 pwl(0 0 26.501u 0 26.502u {vdd_core} 283.501u {vdd_core} 283.502u 0)
rrun ru0 a_run 1k
cw_clk a_clk 0 10f
cw_on a_on 0 10f
cw_sel0 a_sel0 0 10f
cw_sel1 a_sel1 0 10f
cw_sel2 a_sel2 0 10f
cw_rst a_rst 0 10f
cw_run a_run 0 10f

* up-shifters (pd is the complement of a_on)
xuon vd va 0 a_on on pd tobrel_lvlup
xuck vd va 0 a_clk clk clkb tobrel_lvlup
xus0 vd va 0 a_sel0 sel0 sel0b tobrel_lvlup
xus1 vd va 0 a_sel1 sel1 sel1b tobrel_lvlup
xus2 vd va 0 a_sel2 sel2 sel2b tobrel_lvlup
xurs vd va 0 a_rst rst rstb tobrel_lvlup
xuru vd va 0 a_run run runb tobrel_lvlup
* unused complements: the next stage's gate and wiring
con on 0 3f
cclkb clkb 0 3f
csel0b sel0b 0 3f
csel1b sel1b 0 3f
csel2b sel2b 0 3f
crstb rstb 0 3f
crunb runb 0 3f

* bias
xbias va 0 pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok tobrel_bias
xvcm va 0 pd ib_v vcm_ref vcm tobrel_vcm
* the cores' op-amp ib pins, not simulated here: a diode-connected PMOS each
xpc0 ib_c0 ib_c0 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc1 ib_c1 ib_c1 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc2 ib_c2 ib_c2 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdok vd va 0 bias_ok bias_ok_d tobrel_lvldn
cdok bias_ok_d 0 5f

* the cores' outputs: DC sources through a core-like output impedance and node capacitance
vb0 vb00 0 0.620
rb0 vb00 vbe0 20k
cb0 vbe0 0 2p
vr0 vr00 0 1.200
rr0 vr00 vref0 50k
cr0 vref0 0 2p
vb1 vb10 0 0.600
rb1 vb10 vbe1 20k
cb1 vbe1 0 2p
vr1 vr10 0 1.220
rr1 vr10 vref1 50k
cr1 vref1 0 2p
vb2 vb20 0 0.640
rb2 vb20 vbe2 20k
cb2 vbe2 0 2p
vr2 vr20 0 1.180
rr2 vr20 vref2 50k
cr2 vref2 0 2p

* modulator
x1 va 0 pd clk run rst sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 ib_f0 ib_f1 ib_i vcm bit
+ tobrel_modulator

* bit down to the controller (a standard-cell input: about 5 fF)
xdbit vd va 0 bit bitd tobrel_lvldn
cbitd bitd 0 5f

.control
save v(bitd) v(x1.vbe_k) v(x1.vref_k) v(x1.vo) v(vcm) v(va) v(vd) v(x1.p1) v(x1.p1e) v(x1.p2e)
+ v(x1.xclk.p2) v(x1.strobe) v(x1.xsc.sl0) v(x1.xsc.slr) v(run) i(vdda)
tran 10n 284u 0 2n
let half_vdda = v(va)[0]/2
let half_vdd = v(vd)[0]/2
let cycles = 256
* count the bits as the controller does: at the rising CLK edges R1..RN (27..282 us)
let count = 0
let k = 1
while k <= cycles
  let t_edge = 26e-6 + k*1e-6 + 1e-9
  meas tran bit_level find v(bitd) at=$&t_edge
  if bit_level > half_vdd
    let count = count + 1
  end
  let bit_level = -1
  let k = k + 1
end
* ideal code from the averaged inputs over the conversion (F0 = 26.5 us .. FN = 282.5 us)
meas tran vbe_avg avg v(x1.vbe_k) from=26.5u to=282.5u
meas tran vref_avg avg v(x1.vref_k) from=26.5u to=282.5u
let code = count
let code_ideal = cycles*vbe_avg/vref_avg
let code_error_lsb = abs(code - code_ideal)
* integrator residue: u_0 before the first phi2 (R1), u_N after the last (FN)
meas tran u0 find v(x1.vo) at=26.98u
meas tran un find v(x1.vo) at=282.9u
let code_fine = count + 2*(un - u0)/vref_avg
let fine_error_lsb = code_fine - code_ideal
* phases at two cycles: the first of the conversion (R1 = 27 us) and one in the middle
let slsum = v(x1.xsc.sl0) + v(x1.xsc.slr)
let no_min = 1
let lead_min = 1
let str_min = 1
let str_gap_min = 1
foreach tc 26.9e-6 126.9e-6
  let tcv = $tc
  let tcp = $tc + 0.3e-6
  let tcn = $tc + 0.9e-6
  meas tran tp1f when v(x1.p1)=$&half_vdda fall=1 td=$&tcv
  meas tran tp1ef when v(x1.p1e)=$&half_vdda fall=1 td=$&tcv
  meas tran tp2er when v(x1.p2e)=$&half_vdda rise=1 td=$&tcv
  meas tran tp2ef when v(x1.p2e)=$&half_vdda fall=1 td=$&tcp
  meas tran tslf when slsum=$&half_vdda fall=1 td=$&tcp
  meas tran tstr when v(x1.strobe)=$&half_vdda rise=1 td=$&tcp
  meas tran tp1er when v(x1.p1e)=$&half_vdda rise=1 td=$&tcp
  meas tran tp1f2 when v(x1.p1)=$&half_vdda fall=1 td=$&tcn
  meas tran tp2er2 when v(x1.p2e)=$&half_vdda rise=1 td=$&tcn
  let no_a = tp2er - tp1f
  let no_b = tp1er - tslf
  let no_c = tp2er2 - tp1f2
  if no_a < no_min
    let no_min = no_a
  end
  if no_b < no_min
    let no_min = no_b
  end
  if no_c < no_min
    let no_min = no_c
  end
  let lead_a = tslf - tp2ef
  let lead_b = tp1f - tp1ef
  if lead_a < lead_min
    let lead_min = lead_a
  end
  if lead_b < lead_min
    let lead_min = lead_b
  end
  let str_a = tstr - tslf
  if str_a < str_min
    let str_min = str_a
  end
  let str_b = tp1er - tstr
  if str_b < str_gap_min
    let str_gap_min = str_b
  end
end
let nonoverlap_ns = no_min*1e9
let bottom_plate_lead_ns = lead_min*1e9
let strobe_after_phi2_ns = str_min*1e9
let strobe_before_phi1_ns = str_gap_min*1e9
let phase_order_ok = 0
if str_min > 0
  if lead_min > 0
    if str_gap_min > 0
      let phase_order_ok = 1
    end
  end
end
* phi2 phases while run is high: integral of phi2 over the run against one phase
meas tran run_up when v(run)=$&half_vdda rise=1
meas tran run_dn when v(run)=$&half_vdda fall=1
meas tran p2all integ v(x1.xclk.p2) from=$&run_up to=$&run_dn
meas tran p2one integ v(x1.xclk.p2) from=126.9u to=127.9u
let n_phi2 = p2all/p2one
meas tran iavg avg i(vdda) from=30u to=280u
let supply_ua = -iavg*1e6
echo "code = $&code"
echo "code_ideal = $&code_ideal"
echo "code_error_lsb = $&code_error_lsb"
echo "code_fine = $&code_fine"
echo "fine_error_lsb = $&fine_error_lsb"
echo "vbe_avg_v = $&vbe_avg"
echo "vref_avg_v = $&vref_avg"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "bottom_plate_lead_ns = $&bottom_plate_lead_ns"
echo "strobe_after_phi2_ns = $&strobe_after_phi2_ns"
echo "strobe_before_phi1_ns = $&strobe_before_phi1_ns"
echo "phase_order_ok = $&phase_order_ok"
echo "n_phi2 = $&n_phi2"
echo "supply_ua = $&supply_ua"
.endc
.end
