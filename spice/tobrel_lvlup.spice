* tobrel_lvlup: VDD (1.08-1.32 V) logic to VDDA (2.7-3.6 V) logic, current-limited up-shifter.
*
* Ports: vdd vdda vss in out outb
*   in   : VDD-level input (the controller's a_on, a_sel*, a_rst, a_run, CLK)
*   out  : VDDA-level copy of in;  outb : its complement
* Current: none static with in = 0 (also with VDD absent); about 0.2-0.3 uA with in = 1
*   (the start bleeder below); switching charge only otherwise.
* Sized for: switching from a 1.08 V input with VDDA 3.6 V at ss, -40 C and from 1.32 V at
*   ff, 125 C, 2.7 V (R11); CLK at 1 MHz with delay under 50 ns; leakage under 3 nA at ff_hot.
*
* Topology: cross-coupled PMOS latch (x, y) pulled down by two NMOS, one on in and one on
* inb (an inverter on VDD). The latch PMOS are long (L = 2 um), so their current (about
* 10 uA at 3.6 V) stays well under the pull-down's (about 70 uA at 1.08 V gate, ss, -40 C):
* the current limit that lets a 1.08 V input win against VDDA at 3.6 V (R11).
* With VDD absent, in = inb = 0 and both pull-downs are off; a very weak always-on PMOS
* stack then pulls x to VDDA, so the latch falls to out = 0, outb = VDDA (R9). That stack
* carries current only while in = 1 (x held low).

.subckt tobrel_lvlup vdd vdda vss in out outb

* VDD-side inverter making inb (hv devices, 1.08 V supply: |Vt| about 0.74 V at ss, -40 C)
xmpi inb in vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs: 2 um wide, about 70 uA at a 1.08 V gate at ss, -40 C, against about 10 uA of latch PMOS
xmn1 x in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 y inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch PMOS: long channel = the current limit (R11); still about 5 ns to pull up
xmp1 x y vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 y x vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* default-state bleeder (R9): three 0.3/50 um PMOS in series, gates at vss, about 0.2 uA;
* sets x high when VDD is absent; no current while x is high (in = 0)
xmb1 b1 vss vdda vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb2 b2 vss b1 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb3 x vss b2 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters on VDDA: out = not x, outb = not out
xmp3 out x vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 out x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4 outb out vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4 outb out vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw_inb inb vss 1f
cw_x x vss 1f
cw_y y vss 1f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_out out vss 2f
cw_outb outb vss 2f
.ends tobrel_lvlup
