* tacora_tmux: test mux of Tacora (IHP SG13G2, sg13_lv devices only). Hand-written; the decode gates'
* instance lines (regular inverters, NAND3, NOR3) were typed out by a throwaway helper and read over by hand.
* TEN = 1 puts one source on the ATEST pin: TSEL1:0 = 00 VPTAT, 01 VNTC, 10 ITST, 11 none.
* TEN = 0 (or 11): all three paths off. TEN and TSEL are pin logic levels (0 / VDDA).
* Each path is a T-switch (review DR4): two stacked PMOS, the middle node held low while off.
*  - The PMOS on the level node has its gate at VDDA when off, so with the middle node held low
*    its source is the level node and VSG = V(level) - VDDA (-0.5 to -0.8 V): firmly off, whether
*    ATEST is at 0 V, at VDDA or at another level. NMOS are not used on these paths: an off NMOS with
*    its gate at 0 and one side at 0 V (middle node, or a grounded ATEST) sits at VGS = 0 and leaks
*    ~0.2 nA at fast-hot (0.15/0.13 um, 0.6 V across).
*  - The hold device returns the middle node to the path's enable line, not to VSS: off, gate g = VDDA
*    and enable en = 0, so it clamps the middle node to 0 V; on, g = 0 and en = VDDA, so its lower
*    terminal is the middle node (at the level) and VGS = -V(level): firmly off, instead of leaking
*    ~0.1 to 0.2 nA out of the selected level at VGS = 0 (a plain NMOS or a stack of two to VSS).
*  - The pin-side PMOS is off by the same argument while a level is on the pin (the pin sits at that
*    level); with ATEST forced to VDDA it leaks into the held middle node, which the hold sinks.
* Break-before-make decode (review DR5): a path's enable rises only when the other two paths' PMOS
* gates are near VDDA, plus two gate delays (on* = g* inverted three times, high-threshold first stage).
* ITST: a current (I ~ 50 nA) from a cascoded PMOS in the core. While not selected (TEN low or another
* TSEL) it is steered into a local NMOS diode, so that source never leaves saturation.
* Junction rule (one finger, every device): as = ad = W*0.34u (W*0.34 um^2), ps = pd = 2*(W+0.34u).
.subckt tacora_tmux VDDA VSS VPTAT VNTC ITST TEN TSEL0 TSEL1 ATEST

* ---- T-switches ----------------------------------------------------------------------------------
* Level paths, PMOS 4/0.3 um. L: the PMOS passes a 0.5 V level with VSG = 0.5 V and its body at VDDA,
* so |VT| matters most; it falls with L (0.15 um wide at slow, 1.08 V, 0 C: 15 Mohm at L = 0.13 um,
* 3.6 Mohm at 0.5 um). Per um of W the on resistance is flat from L = 0.3 to 0.5 um (0.32 to 0.34
* Mohm), while the gate current drawn from the level when on (gate at 0, channel at 0.75 V, fast-hot)
* grows with the gate area: 18 pA/um at L = 0.3 um, 25 pA/um at 0.5 um. So L = 0.3 um.
* W = 4 um because the pin (10 pF) may start at 0 V: the stack then runs in saturation at VSG ~0.4 V and
* must pass a good part of the ~50 nA a 10 Mohm source can give (~2.5 nA per um of W at slow-cold),
* else the pin creeps up. Scratch runs at slow-cold (L = 0.5 um): W = 1 um left the level 7 mV low
* 1 ms after entry, 2 um 2.5 mV, 4 um 1.3 mV (0.5 mV of it the 10 Gohm load). The price is the on
* gate current above (~0.13 nA a path at 0.75 V, fast-hot, test mode only). Off, with VSG < 0, a
* device leaks only through its junctions and gate edge (~3 pA per um of W at fast-hot).
* ITST path, PMOS 0.3/0.5 um: it carries 50 nA into whatever the tester holds, resistance does not matter.
* Hold NMOS 0.15/0.13 um: only clamps a few fF; short L for the least leakage.
* PTAT path: mp is the middle node
XP1 mp gp VPTAT VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 ATEST gp mp VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPH mp gp enp VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NTC path
XN1 mn gn VNTC VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 ATEST gn mn VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNH mn gn enn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ITST path
XI1 mi gi ITST VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2 ATEST gi mi VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIH mi gi eni VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- ITST steering and local diode ---------------------------------------------------------------
* Steering gate ITST -> dt, on while the ITST path is off (NMOS gate gi, PMOS gate eni): PMOS
* 0.3/0.5 um as in the paths; NMOS minimum short (it only helps at the low diode voltages of fast).
XSN ITST gi dt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP ITST eni dt VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Diode: two stacked 0.15/1 um NMOS (long-channel VT ~0.2 V, moderate inversion at 50 nA):
* 0.50 V at tt, 0.25 V at fast-hot, 0.72 V at slow-cold (1.08 V), so the cascoded source keeps
* >= 0.36 V of headroom. One short 0.15/0.13 um diode sat only at 0.25 to 0.48 V; two short ones
* reached 1.0 V at slow-cold, too close to VDDA.
XD1 dt dt dm VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 dm dm VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- decode (static CMOS, no quiescent current but leakage) ----------------------------------
* Minimum devices: speed is irrelevant (the sequencer waits ~1.5 ms after any test-mode change).
* NMOS 0.15/0.13 um leak least (halo-raised threshold); PMOS 0.15/0.5 um leak about four times less
* at VSG = 0 than 0.15/0.13 um at fast-hot.
* TSEL0, TSEL1 inverted
XIT0N t0b TSEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIT0P t0b TSEL0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIT1N t1b TSEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIT1P t1b TSEL1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* selpb = NAND(TEN, /TSEL1, /TSEL0): 00 asks for PTAT
XSAN1 selpb TEN sa1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAN2 sa1 t1b sa2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAN3 sa2 t0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAP1 selpb TEN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAP2 selpb t1b VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAP3 selpb t0b VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* selnb = NAND(TEN, /TSEL1, TSEL0): 01 asks for NTC
XSBN1 selnb TEN sb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBN2 sb1 t1b sb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBN3 sb2 TSEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBP1 selnb TEN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBP2 selnb t1b VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBP3 selnb TSEL0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* selib = NAND(TEN, TSEL1, /TSEL0): 10 asks for ITST (11 selects nothing)
XSCN1 selib TEN sc1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSCN2 sc1 TSEL1 sc2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSCN3 sc2 t0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSCP1 selib TEN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSCP2 selib TSEL1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSCP3 selib t0b VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enp = NOR(selpb, onn, oni): PTAT turns on only once both other switches are confirmed off
XRPP1 rp1 selpb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRPP2 rp2 onn rp1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRPP3 enp oni rp2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRPN1 enp selpb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRPN2 enp onn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRPN3 enp oni VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gp = not enp: gate of both PTAT PMOS (0 = on) and of its hold NMOS. Driver PMOS 1/0.5 um, NMOS
* 0.3/0.13 um: gp carries ~25 fF of switch gates; with the minimum inverter its edge took ~1.5 ns.
XGPN gp enp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGPP gp enp VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* onp = gp inverted three times (dp1, dp2): high until gp is near VDDA plus two gate delays.
* The first inverter senses gp with a high threshold (PMOS 0.15/0.13 um against two stacked NMOS
* 0.15/0.13 um), so onp falls only once the PTAT PMOS are fully off, not at VDDA/2.
XDP1N1 dp1 gp dps VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP1N2 dps gp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP1P dp1 gp VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP2N dp2 dp1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP2P dp2 dp1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOPN onp dp2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOPP onp dp2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enn = NOR(selnb, onp, oni): NTC turns on only once both other switches are confirmed off
XRNP1 rn1 selnb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRNP2 rn2 onp rn1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRNP3 enn oni rn2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRNN1 enn selnb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRNN2 enn onp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRNN3 enn oni VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gn = not enn: gate of both NTC PMOS (0 = on) and of its hold NMOS. Driver PMOS 1/0.5 um, NMOS
* 0.3/0.13 um: gn carries ~25 fF of switch gates; with the minimum inverter its edge took ~1.5 ns.
XGNN gn enn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGNP gn enn VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* onn = gn inverted three times (dn1, dn2): high until gn is near VDDA plus two gate delays.
* The first inverter senses gn with a high threshold (PMOS 0.15/0.13 um against two stacked NMOS
* 0.15/0.13 um), so onn falls only once the NTC PMOS are fully off, not at VDDA/2.
XDN1N1 dn1 gn dns VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDN1N2 dns gn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDN1P dn1 gn VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDN2N dn2 dn1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDN2P dn2 dn1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XONN onn dn2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XONP onn dn2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* eni = NOR(selib, onp, onn): ITST turns on only once both other switches are confirmed off
XRIP1 ri1 selib VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIP2 ri2 onp ri1 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIP3 eni onn ri2 VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIN1 eni selib VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIN2 eni onp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIN3 eni onn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gi = not eni: gate of both ITST PMOS (0 = on) and of its hold NMOS. Driver PMOS 1/0.5 um, NMOS
* 0.3/0.13 um: gi carries ~25 fF of switch gates; with the minimum inverter its edge took ~1.5 ns.
XGIN gi eni VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGIP gi eni VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* oni = gi inverted three times (di1, di2): high until gi is near VDDA plus two gate delays.
* The first inverter senses gi with a high threshold (PMOS 0.15/0.13 um against two stacked NMOS
* 0.15/0.13 um), so oni falls only once the ITST PMOS are fully off, not at VDDA/2.
XDI1N1 di1 gi dis VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDI1N2 dis gi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDI1P di1 gi VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDI2N di2 di1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDI2P di2 di1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOIN oni di2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOIP oni di2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tacora_tmux
