* tobrel_clkgen: two-phase non-overlapping clock generator, comparator strobe and the
* falling-edge retiming of run, rst and sel (VDDA domain, static CMOS).
*
* Ports: vdda vss pd clk run rst sel0 sel1 sel2
*        p1 p1b p1e p1eb p2b p2e p2eb strobe rst_r rst_rb run_r sel_r0 sel_r1 sel_r2
*   in : pd (1 = power-down), clk (shifted CLK), run, rst, sel0..2 (VDDA level; they change
*        only just after a rising CLK edge, as the controller's rising-edge registers drive them)
*   out: p1/p1b    phi1 (sample, CLK low) and its complement: left-plate switch, bit latch
*        p1e/p1eb  early phi1: right-plate switch to vcm, opens first (bottom-plate sampling)
*        p2b       not phi2 (integrate, CLK high): left-plate steering (phi2 itself, p2,
*                  stays inside and times the strobe and the non-overlap)
*        p2e/p2eb  early phi2: right-plate switch to the virtual ground, opens first
*        strobe    comparator: rises a few ns after phi2 opens (R3), low while phi2 is closed
*                  and while neither run_r nor rst_r is high
*        rst_r/rst_rb, run_r, sel_r0..2: run, rst and sel retimed to the falling CLK edge (R4)
* Phases: phi1 runs whenever pd = 0; phi2 only while run_r or rst_r is high, so exactly the
*   phi2 phases R1..F1 ... RN..FN integrate while run_r is high, and the integrator holds its
*   residue after FN.
* pd = 1: run_r = rst_r = 0, sel_r = 000, all phases and strobe low: every switch open (R9),
*   no static current (every gate at a rail).
* Current: dynamic, about 1-2 uA at 1 MHz, 3.3 V (slow delay inverters' crowbar included).
* Sized for: non-overlap >= 10 ns at ff, 125 C, 3.6 V (about 20 ns at tt, 30 ns at ss, -40 C);
*   early-to-late phase lead and strobe delay of a few ns at every corner; 1 MHz.
*
* Retiming: a latch transparent while CLK is low is the falling-edge register here, because
* its inputs move only just after rising edges: it passes them at the falling edge F and holds
* them through the high half. Outputs are ANDed with not pd (NOR of qb and pd).
* Non-overlap: cross-coupled NOR pair; each NOR sees the OTHER phase's late copy through a
* delay D (a long-channel inverter loaded by a MIM cap, then a 1 um inverter).

.subckt tobrel_clkgen vdda vss pd clk run rst sel0 sel1 sel2
+ p1 p1b p1e p1eb p2b p2e p2eb strobe rst_r rst_rb run_r sel_r0 sel_r1 sel_r2

* ---- pd inverter and clock buffers
xmp0 pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn0 pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ckb = not clk; ck = clk (each drives ten latch-TG gates and one NAND)
xmpc1 ckb clk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc1 ckb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc2 ck ckb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc2 ck ckb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- retiming latches (transparent while CLK is low), one per input: minimum devices
* run -> run_r
xmlrn1 mrn ckb run vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrp1 mrn ck run vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrp2 qbrn mrn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlrn2 qbrn mrn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrp3 fbrn qbrn vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrn3 fbrn qbrn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrn4 mrn ck fbrn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlrp4 mrn ckb fbrn vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* run_r = nor(qbrn, pd)
xmorn1 orn1 qbrn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmorn2 run_r pd orn1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmorn3 run_r qbrn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmorn4 run_r pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* rst -> rst_r
xmlsn1 mrs ckb rst vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsp1 mrs ck rst vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsp2 qbrs mrs vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsn2 qbrs mrs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsp3 fbrs qbrs vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsn3 fbrs qbrs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsn4 mrs ck fbrs vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsp4 mrs ckb fbrs vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmors1 ors1 qbrs vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmors2 rst_r pd ors1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmors3 rst_r qbrs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmors4 rst_r pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rst_rb = not rst_r (reset switch PMOS)
xmors5 rst_rb rst_r vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmors6 rst_rb rst_r vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sel0 -> sel_r0
xml0n1 ms0 ckb sel0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0p1 ms0 ck sel0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0p2 qbs0 ms0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml0n2 qbs0 ms0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0p3 fbs0 qbs0 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0n3 fbs0 qbs0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0n4 ms0 ck fbs0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml0p4 ms0 ckb fbs0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos01 os01 qbs0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos02 sel_r0 pd os01 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos03 sel_r0 qbs0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos04 sel_r0 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sel1 -> sel_r1
xml1n1 ms1 ckb sel1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p1 ms1 ck sel1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p2 qbs1 ms1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml1n2 qbs1 ms1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p3 fbs1 qbs1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1n3 fbs1 qbs1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1n4 ms1 ck fbs1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p4 ms1 ckb fbs1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos11 os11 qbs1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos12 sel_r1 pd os11 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos13 sel_r1 qbs1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos14 sel_r1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sel2 -> sel_r2
xml2n1 ms2 ckb sel2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p1 ms2 ck sel2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p2 qbs2 ms2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2n2 qbs2 ms2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p3 fbs2 qbs2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2n3 fbs2 qbs2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2n4 ms2 ck fbs2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p4 ms2 ckb fbs2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos21 os21 qbs2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos22 sel_r2 pd os21 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmos23 sel_r2 qbs2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmos24 sel_r2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- phase requests
* en2 = run_r or rst_r  (en2b = nor, en2 = not en2b)
xmen1 en1 run_r vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2 en2b rst_r en1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen3 en2b run_r vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen4 en2b rst_r vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen5 en2 en2b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen6 en2 en2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* r1b = nand(ckb, pdb): phi1 request (CLK low, not pd)
xmr11 r1b ckb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr12 r1b pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr13 r1b ckb r1n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr14 r1n pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* r2b = nand(ck, en2): phi2 request (CLK high, run or rst)
xmr21 r2b ck vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr22 r2b en2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr23 r2b ck r2n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr24 r2n en2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- non-overlap NOR pair: a1 = nor(r1b, d2), a2 = nor(r2b, d1)
xma11 a1n r1b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma12 a1 d2 a1n vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma13 a1 r1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma14 a1 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma21 a2n r2b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma22 a2 d1 a2n vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma23 a2 r2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma24 a2 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- phi1 drivers: p1eb, p1e (early), then the late copy p1, p1b after a slow inverter
xmb11 p1eb a1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb12 p1eb a1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb13 p1e p1eb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb14 p1e p1eb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* early-to-late lead: 0.3/3 um inverter into 10 fF, a few ns at every corner
xmb15 l1 p1e vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb16 l1 p1e vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl1 l1 vss cap_cmim w=2.6u l=2.6u
xmb17 p1 l1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb18 p1 l1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb19 p1b p1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb10 p1b p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- phi2 drivers, the same
xmb21 p2eb a2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb22 p2eb a2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb23 p2e p2eb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb24 p2e p2eb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb25 l2 p2e vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb26 l2 p2e vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl2 l2 vss cap_cmim w=2.6u l=2.6u
xmb27 p2 l2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb28 p2 l2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb29 p2b p2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb20 p2b p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- non-overlap delays D: d1 = p1 delayed, d2 = p2 delayed (0.3/8 um inverter into a
* 5x5 um MIM, about 38 fF: 15-30 ns; then a 1 um-long inverter sharpens the edge and keeps
* the crowbar current of the slow edge to a few uA for a few ns)
xmd11 e1 p1 vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd12 e1 p1 vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd1 e1 vss cap_cmim w=5u l=5u
xmd13 d1 e1 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd14 d1 e1 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd21 e2 p2 vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd22 e2 p2 vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd2 e2 vss cap_cmim w=5u l=5u
xmd23 d2 e2 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd24 d2 e2 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- strobe = nor(p2 delayed, en2b, pd): rises a few ns after phi2 opens, before phi1e
* closes; held low (comparator reset, no current) while no phi2 runs or in pd
xms1 s1 p2 vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms2 s1 p2 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcs1 s1 vss cap_cmim w=2.6u l=2.6u
xms3 s2 s1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4 s2 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5 s3 s2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms6 s4 en2b s3 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms9 strobe pd s4 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms7 strobe s2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms8 strobe pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0 strobe en2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- wire estimates
cw_pdb pdb vss 1f
cw_ckb ckb vss 3f
cw_ck ck vss 3f
cw_mrn mrn vss 1f
cw_qbrn qbrn vss 1f
cw_fbrn fbrn vss 1f
cw_orn1 orn1 vss 1f
cw_mrs mrs vss 1f
cw_qbrs qbrs vss 1f
cw_fbrs fbrs vss 1f
cw_ors1 ors1 vss 1f
cw_ms0 ms0 vss 1f
cw_qbs0 qbs0 vss 1f
cw_fbs0 fbs0 vss 1f
cw_os01 os01 vss 1f
cw_ms1 ms1 vss 1f
cw_qbs1 qbs1 vss 1f
cw_fbs1 fbs1 vss 1f
cw_os11 os11 vss 1f
cw_ms2 ms2 vss 1f
cw_qbs2 qbs2 vss 1f
cw_fbs2 fbs2 vss 1f
cw_os21 os21 vss 1f
cw_run_r run_r vss 2f
cw_rst_r rst_r vss 2f
cw_rst_rb rst_rb vss 2f
cw_sel_r0 sel_r0 vss 2f
cw_sel_r1 sel_r1 vss 2f
cw_sel_r2 sel_r2 vss 2f
cw_en1 en1 vss 1f
cw_en2b en2b vss 1f
cw_en2 en2 vss 1f
cw_r1b r1b vss 1f
cw_r1n r1n vss 1f
cw_r2b r2b vss 1f
cw_r2n r2n vss 1f
cw_a1n a1n vss 1f
cw_a1 a1 vss 1f
cw_a2n a2n vss 1f
cw_a2 a2 vss 1f
cw_p1eb p1eb vss 3f
cw_p1e p1e vss 3f
cw_l1 l1 vss 1f
cw_p1 p1 vss 3f
cw_p1b p1b vss 3f
cw_p2eb p2eb vss 3f
cw_p2e p2e vss 3f
cw_l2 l2 vss 1f
cw_p2 p2 vss 3f
cw_p2b p2b vss 3f
cw_e1 e1 vss 1f
cw_d1 d1 vss 1f
cw_e2 e2 vss 1f
cw_d2 d2 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_strobe strobe vss 3f
.ends tobrel_clkgen
