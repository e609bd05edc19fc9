# Tobrel blocks: ports, levels and currents

One subcircuit a file under spice/. Leaves are listed to signoff in signoff/tobrel.toml; parents
(tobrel_core, tobrel_modulator, tobrel_analog) are included by the decks. Devices: sg13_hv_nmos,
sg13_hv_pmos, npn13G2, rppd (three terminals: a b bulk) and cap_cmim only. Every MOS carries
as/ad/ps/pd; every schematic net that leaves a device carries an estimated wire load (a cap_cmim is
not used for that: a plain C element named `cw_<net>` of 1-5 fF is the wire estimate, and goes when
the block is drawn). Matched units are separate instances, never m=.

All VDDA-side logic levels are 0 / VDDA. `pd` is high for power-down. The controller lives on the
1.2 V VDD side; seven up-shifters and two down-shifters cross between the domains.

## Ports (the order is the subcircuit's)

| block | ports | notes |
|---|---|---|
| tobrel_bias | vdda vss pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok | every `ib_*` sinks a fixed current from an op-amp's or the vcm driver's ib pin (NMOS output, cascoded); vcm_ref 1.0-1.3 V, loaded only by the vcm driver's gate; bias_ok high only while the reference runs, low in power-down |
| tobrel_vcm | vdda vss pd ib vcm_ref vcm | vcm driver: a follower of vcm_ref that takes the sampling plate's kick each phi1, so no kick reaches the bias block; pd high: off, vcm pulled to vss |
| tobrel_opamp | vdda vss inp inn out ib pd | Miller two-stage, PMOS input; ib pin sits near vdda - V_SG and takes the bias current that sets every branch; pd high: every branch off, out pulled to vss |
| tobrel_kuijk | vdda vss pd vref va vb | npn13G2 9x9 array of 3x3 tiles (Q1 = the nine tile centres, Q2 = the 72 units around them); vref -> R_P2 -> va -> Q1; vref -> R_P2 -> vb -> R_P1 -> Q2; collectors tied to bases; vdda feeds the start-up that drives the core until its diodes conduct, then turns off |
| tobrel_core | vdda vss ib pd vref vbe | parent: op-amp (inp = va, inn = vb, out = vref) + Kuijk network; vbe is node va |
| tobrel_mux | vdda vss pd sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k | six transmission gates, break-before-make; sel one-hot, VDDA level, straight from the up-shifters; pd or no sel: all open |
| tobrel_sc | see spice/tobrel_sc.spice | one C_S, C_I = 2 C_S, reset switch, bottom-plate switching, bit latch transparent in phi1 |
| tobrel_comparator | vdda vss inp inn strobe bit | StrongARM + SR latch |
| tobrel_clkgen | vdda vss pd clk run rst p1 p1b p1e p1eb p2b p2e p2eb strobe rstb | the two non-overlapping phases with early copies, and the strobe, which runs only while run is high; no retiming: run, rst and sel arrive from the controller's falling-edge registers |
| tobrel_lvlup | vdd vdda vss in out outb | current-limited up-shifter; in at 0 (also with VDD absent) gives out = 0, outb = VDDA, drawing no current |
| tobrel_lvldn | vdd vdda vss in out | VDDA logic to VDD logic |
| tobrel_modulator | vdda vss pd clk run rst sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 ib_f0 ib_f1 ib_i vcm bit | parent: mux, two followers, SC network, integrator, comparator, clock generator; every input VDDA level |
| tobrel_analog | vdd vdda vss a_clk a_on a_sel0 a_sel1 a_sel2 a_rst a_run bit bias_ok | parent: bias, vcm driver, three cores, modulator, 7 up-shifters, 2 down-shifters; pd = outb of the a_on shifter |

The power-down request crosses as its complement `a_on` (high = analog on): an up-shifter whose
input is low, as it is with VDD absent, reads power-down (R9).

## Active VDDA current (tt, 3.3 V, 27 C), limit 120 uA

| block | plan (uA) |
|---|---|
| bias, vcm and bias_ok | 9 |
| three cores (two branches + op-amp each) | 3 x 14 |
| two followers | 2 x 6 |
| integrator op-amp | 25 |
| comparator, clock generator, shifters | 7 |
| total | 95 |
