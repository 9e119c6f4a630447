* lna_bias: trimmed bias generator of the joist-lna core

.subckt lna_bias iref trim3 trim2 trim1 trim0 vg1 vg3 vg2 vcas sense bleed vgb vbt vdd vss

* reference diode, 11 units
xsref1 iref vdd ref1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1 $ always on, copies the drop of a trim switch
xnref1 ref1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1 $ IREF/11 a unit, L = 2 um for matching and output resistance
xsref2 iref vdd ref2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref2 ref2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref3 iref vdd ref3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref3 ref3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref4 iref vdd ref4_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref4 ref4_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref5 iref vdd ref5_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref5 ref5_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref6 iref vdd ref6_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref6 ref6_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref7 iref vdd ref7_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref7 ref7_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref8 iref vdd ref8_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref8 ref8_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref9 iref vdd ref9_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref9 ref9_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref10 iref vdd ref10_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref10 ref10_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsref11 iref vdd ref11_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnref11 ref11_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1

* trim units, three always on
xsfix1 trimmed vdd fix1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfix1 fix1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsfix2 trimmed vdd fix2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfix2 fix2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsfix3 trimmed vdd fix3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfix3 fix3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1

* trim units switched by the code, 1, 2, 4 and 8 a bit
xsbit0_1 trimmed trim0 bit0_1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit0_1 bit0_1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit1_1 trimmed trim1 bit1_1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit1_1 bit1_1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit1_2 trimmed trim1 bit1_2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit1_2 bit1_2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit2_1 trimmed trim2 bit2_1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit2_1 bit2_1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit2_2 trimmed trim2 bit2_2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit2_2 bit2_2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit2_3 trimmed trim2 bit2_3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit2_3 bit2_3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit2_4 trimmed trim2 bit2_4_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit2_4 bit2_4_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_1 trimmed trim3 bit3_1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_1 bit3_1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_2 trimmed trim3 bit3_2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_2 bit3_2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_3 trimmed trim3 bit3_3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_3 bit3_3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_4 trimmed trim3 bit3_4_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_4 bit3_4_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_5 trimmed trim3 bit3_5_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_5 bit3_5_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_6 trimmed trim3 bit3_6_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_6 bit3_6_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_7 trimmed trim3 bit3_7_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_7 bit3_7_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsbit3_8 trimmed trim3 bit3_8_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbit3_8 bit3_8_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1

* untrimmed units
xsfixed1 untrimmed vdd fixed1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfixed1 fixed1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsfixed2 untrimmed vdd fixed2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfixed2 fixed2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsfixed3 untrimmed vdd fixed3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfixed3 fixed3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsfixed4 untrimmed vdd fixed4_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnfixed4 fixed4_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsshift1 shift_source vdd shift1_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnshift1 shift1_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsshift2 shift_source vdd shift2_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnshift2 shift2_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsshift3 shift_source vdd shift3_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnshift3 shift3_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xsshift4 shift_source vdd shift4_tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xnshift4 shift4_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1

* trimmed pMOS mirror
xpdiode trimmed trimmed vdd vdd sg13_lv_pmos w=168u l=1u ng=21 $ 4.7 uA a finger at mid-scale
xpfeed1 drain1 slope vdd vdd sg13_lv_pmos w=80u l=1u ng=10 $ M1 replica plus one shifter unit
xpfeed3 drain3 slope vdd vdd sg13_lv_pmos w=168u l=1u ng=21 $ M3 replica plus two shifter units
xpfeed2 cascode_top slope vdd vdd sg13_lv_pmos w=672u l=1u ng=84 $ M2 replica (7.4 mA in M2) plus four shifter units
xpsink sink_gate slope vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ one finger a sink unit

* IREF copy for the slope stage
xsrefcopy refcopy vdd refcopy_tap vss sg13_lv_nmos w=1u l=0.13u ng=1 $ trim unit, so it shares the drift of the trimmed units
xnrefcopy refcopy_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xprefcopy refcopy refcopy vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ same density as xpdiode

* constant-gm cell
* The cell's nMOS pair runs at the current density of M1 at L = 0.13 um, so
* the cell holds gm/ID of M1 along with its own gm = 1/R. Both halves sit under
* cascodes, because DIBL at L = 0.13 um moved the plain cell's current 4.6%
* between 1.14 and 1.2 V. The pMOS half is a wide-swing cascode mirror, so its
* two devices share one VDS whatever the cascode gate does.
xcn1 cell_n1 cell_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ two M1 fingers, four times the area of the plain cell against mismatch
xcn1c cell_gate cell_vcn cell_n1 vss sg13_lv_nmos w=64u l=1u ng=8 $ long, for output resistance against vdd
xcn2 cell_n2 cell_gate cell_source vss sg13_lv_nmos w=16u l=0.13u ng=16 $ K = 4
xcn2c cell_top cell_vcn cell_n2 vss sg13_lv_nmos w=64u l=1u ng=8 $ as xcn1c, so both drains of the pair sit alike
xrcell cell_tilt vss vss rppd w=4u l=13.65u b=0 $ sets gm of xcn1, 100 uA at tt
xrtilt cell_source cell_tilt vss rhigh w=12u l=0.8u b=0 $ 9% of the cell resistor, whose -2300 ppm/K steepens the cell's slope for M1 at code 8
xcp1 cell_p1 cell_top vdd vdd sg13_lv_pmos w=128u l=1u ng=16
xcp1c cell_gate cell_vcp cell_p1 vdd sg13_lv_pmos w=128u l=1u ng=16
xcp2 cell_p2 cell_top vdd vdd sg13_lv_pmos w=128u l=1u ng=16
xcp2c cell_top cell_vcp cell_p2 vdd sg13_lv_pmos w=128u l=1u ng=16
xccelltop cell_top vdd cap_cmim w=10u l=10u

* cell cascode gates
* Both come from an IREF unit, so they carry no current of the cell and add no
* state to it. cell_vcp follows vdd one diode below it, cell_vcn sits near the
* diode's zero-temperature-coefficient point.
xscascode cell_vcp vdd cascode_tap vss sg13_lv_nmos w=1u l=0.13u ng=1 $ trim unit
xncascode cascode_tap iref vss vss sg13_lv_nmos w=1u l=2u ng=1
xpvcp cell_vcp cell_vcp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 $ cell_p1 about 0.2 V below vdd
xpvcn cell_vcn cell_vcp vdd vdd sg13_lv_pmos w=3u l=2u ng=1
xnvcn cell_vcn cell_vcn vss vss sg13_lv_nmos w=2u l=6u ng=1 $ 0.57 to 0.69 V over the corners, flat enough that xcn2c holds 0.3 V when hot

* cell start-up
* The start-up device is driven from a sense copy of the cell current, because a
* device between the IREF gate and cell_gate leaves a second state at ss and
* -40 C where both sit in weak inversion and pass only a few nanoamperes.
xstartload start_gate vss vdd vdd sg13_lv_pmos w=1u l=10u ng=1 $ about 2 uA, lifts start_gate while the cell is off
xstartsense start_gate cell_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ a quarter of xcn1, ten times the load once the cell runs
xstart cell_top start_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 $ pulls cell_top down from vdd, off near 0 V of VGS once the cell runs

* slope stage
* A translinear loop in weak inversion gives I(xrd) = I(xra) I(xrc) / I(xrb),
* the trimmed current times the cell current over IREF. xrb and xrc share the
* source node, so their body effect cancels. The tail closes a loop that holds
* I(xrb) at its IREF copy. These devices draw about 25% more current at 0.7 V
* of VDS than at 0.2 V even at L = 2 um, so each sits under a cascode from the
* IREF gate, and followers drive the gates of xra and xrc. The loop capacitors
* go to vdd, so that the supply ramp lifts their nodes and the loops start within
* 100 ns rather than slewing up on a few microamperes.
xptrim trim_drain trimmed vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 1:42 of the trimmed current
xpref loop_ref refcopy vdd vdd sg13_lv_pmos w=6u l=1u ng=1 $ 3:8 of one trim unit, near the cell copy at 27 C
xpcell cell_drain cell_top vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 1:32 of the cell
xra trim_low loop_trim vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ weak inversion up to code 15, short for a light loop_trim
xrb ref_low loop_trim loop_source vss sg13_lv_nmos w=160u l=0.5u ng=32 $ 16 times xra, lifts loop_source 40 mV at code 0
xrc cell_low loop_cell loop_source vss sg13_lv_nmos w=160u l=0.5u ng=32 $ as xrb
xrd slope_low loop_cell vss vss sg13_lv_nmos w=80u l=0.5u ng=16 $ 8 times xra
xrac trim_drain iref trim_low vss sg13_lv_nmos w=2u l=1u ng=2 $ narrow, so trim_low sits near 0.2 V and trim_drain clears it when hot
xrbc loop_ref iref ref_low vss sg13_lv_nmos w=8u l=1u ng=8 $ wide, for a low VGS, so xrb keeps its VDS at code 15
xrcc cell_drain iref cell_low vss sg13_lv_nmos w=8u l=1u ng=8 $ as xrbc, so xrb and xrc sit at the same VDS
xrdc slope_small iref slope_low vss sg13_lv_nmos w=16u l=1u ng=16 $ 8 times xrac
xrt loop_source loop_ref vss vss sg13_lv_nmos w=1.25u l=1u ng=1 $ tail, in triode; narrow enough that loop_ref keeps xrbc saturated when hot, wide enough for xpref at code 0
xftrim vdd trim_drain loop_trim vss sg13_lv_nmos w=2u l=2u ng=1 $ long, so trim_drain clears the cascode when hot
xnftrim loop_trim iref vss vss sg13_lv_nmos w=2u l=2u ng=1 $ two trim units; in triode at most corners, which the xra loop absorbs
xfcell vdd cell_drain loop_cell vss sg13_lv_nmos w=2u l=2u ng=1
xnfcell loop_cell iref vss vss sg13_lv_nmos w=2u l=2u ng=1 $ as xnftrim
xcloop loop_ref vdd cap_cmim w=26u l=26u $ 1 pF, dominant pole of the tail loop
xctrim trim_drain vdd cap_cmim w=18u l=18u $ 0.5 pF, dominant pole of the xra loop
xccell cell_zero vdd cap_cmim w=26u l=26u $ 1 pF, as the tail loop shares loop_source
xzcell cell_drain cell_zero vss rppd w=1u l=20u b=0 $ 5.3 kohm, zero near 30 MHz against the tail loop's lag at code 15

* slope output, mirrored up to the current of xpdiode
* The feeds load slope with about 8 pF, which only a current near that of
* xpdiode slews within the power bench's 250 ns.
xpsmall slope_small slope_small vdd vdd sg13_lv_pmos w=32u l=1u ng=4 $ 4.7 uA a finger at mid-scale
xpcopy slope_sink slope_small vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ half of xpsmall
xnsink slope_sink slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1 $ trim unit size, 9.3 uA at mid-scale
xnslope1 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1 $ ten units, so slope carries the mid-scale current of xpdiode
xnslope2 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope3 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope4 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope5 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope6 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope7 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope8 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope9 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xnslope10 slope slope_sink vss vss sg13_lv_nmos w=1u l=2u ng=1
xpslope slope slope vdd vdd sg13_lv_pmos w=168u l=1u ng=21 $ as xpdiode

* trimmed sinks for the level shifters
xnsink_diode1 sink_gate sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 $ trim unit size, one pMOS finger each
xnsink_diode2 sink_gate sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink1 vg1 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 $ shifter current, a tenth of the M1 feed
xnsink3a vg3 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 $ two units for M3, same shifter density as M1
xnsink3b vg3 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink2a vg2 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 $ four units for M2, which moves the shifter pole away from the loop crossover
xnsink2b vg2 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink2c vg2 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink2d vg2 sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink_shift1 shift sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 $ four units, trimmed like the shifters so xpshift tracks them
xnsink_shift2 shift sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink_shift3 shift sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1
xnsink_shift4 shift sink_gate vss vss sg13_lv_nmos w=1u l=2u ng=1

* M1 and M3 replicas
* A plain diode would run the replica at VDS = VGS against about 1 V on the core,
* and DIBL at L = 0.13 um then bends the trim by up to 20% at code 0. The pMOS
* shifter instead holds each replica drain 0.2 V below vdd and drives the gate.
xm1rep drain1 vg1 source1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one M1 finger, 1:20
xshift1 vg1 shift drain1 drain1 sg13_lv_pmos w=16u l=0.5u ng=8 $ weak inversion, same density as xpshift
xm3rep drain3 vg3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ two M3 fingers, 1:20
xshift3 vg3 shift drain3 drain3 sg13_lv_pmos w=32u l=0.5u ng=16 $ twice xshift1 for twice the current
xc1 vg1 vss cap_cmim w=30u l=30u $ 1.35 pF, dominant pole of the replica loop
xc3 vg3 vss cap_cmim w=30u l=30u $ as xc1

* shifter gate bias, 0.2 V below vdd plus one shifter VSG
xrshift vdd shift_source vss rppd w=1u l=13.4u b=0 $ 3.5 kohm at 55 uA
xpshift shift shift shift_source shift_source sg13_lv_pmos w=64u l=0.5u ng=32 $ four xshift1 at four times its current, so their VSG cancels
xcs shift vdd cap_cmim w=20u l=20u $ 0.6 pF AC ground for the shifter gates, slewed by 19 uA at power-up

* M1 replica source resistor, the down-bond's 0.55 ohm scaled by the ratio
xrs1 source1 vss vss rsil w=4u l=4.4u b=0 $ 11 ohm

* M2 replica under its own cascode, so it copies the VDS of M2
xm2rep drain2 vg2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ five M2 fingers, 1:20
xm2crep cascode_top vcas drain2 vss sg13_lv_nmos w=10u l=0.13u ng=5 $ same cut of M2C
xshift2 vg2 shift cascode_top cascode_top sg13_lv_pmos w=64u l=0.5u ng=32 $ four times xshift1 for four times the current
xc2 vg2 vss cap_cmim w=40u l=40u $ 2.4 pF, this loop has the largest gm

* CS drain level loop
* The bleed feeds the node between M2 and its cascode with whatever part of the
* M2 current would pull d2 below 0.6 vdd, so the CS stack keeps its headroom at
* every code while RL2 spans 0.68 to 1.47 times nominal. Feeding the cascode
* source keeps the bleed's drain capacitance off d2. d2 is sensed directly on a
* small gate, because its RF swing is a few millivolts and xco filters it.
xrtop vdd level vss rppd w=1u l=57.6u b=0 $ 0.4 vdd
xrbottom level vss vss rppd w=1u l=86.4u b=0 $ 0.6 vdd, about 30 uA
xclevel level vss cap_cmim w=10u l=10u
* The pair's sources sit near 0.28 V at ss_hot, where an IREF unit needs about
* 0.37 V, so the tail mirrors a diode eight times less dense than a unit.
xpltail ltail_gate untrimmed vdd vdd sg13_lv_pmos w=32u l=0.26u ng=2 $ two fingers of the untrimmed mirror, 18 uA
xnltd ltail_gate ltail_gate vss vss sg13_lv_nmos w=8u l=1u ng=2
xnltail tail_level ltail_gate vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 18 uA tail, untrimmed
xsense sense_mirror sense tail_level vss sg13_lv_nmos w=4u l=1u ng=2 $ L = 1 um for the gain that holds d2 within 5 mV
xtarget level_out level tail_level vss sg13_lv_nmos w=4u l=1u ng=2
xpsense sense_mirror sense_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ wide, so the sense side keeps its VDS at 1.14 V and 120 C
xptarget level_out sense_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xco level_out zero cap_cmim w=50u l=50u $ 3.7 pF, dominant pole of the level loop
xrzero zero vdd vss rppd w=1u l=6u b=0 $ 1.6 kohm, zero against the pole of the bleed gate

* bleed drive
* The amplifier's output cannot fall far below its tail, which left the old
* bleed gate at 0.2 V and short of current at ss_hot. The bleed is now the
* output of a mirror, whose diode takes the gate voltage that the current needs.
* When d2 sits above its target the amplifier's output rises to vdd and turns
* the whole chain off, so the bleed idles at low codes and at the cold corners.
xpdrive2 fold level_out vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ 20 uA at code 15 and 120 C with the hot currents
xnfold fold fold vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xnmirror bleed_gate fold vss vss sg13_lv_nmos w=16u l=0.5u ng=4 $ 1:8, wide so it pulls the bleed gate to 0.1 V
xpdrive bleed_gate bleed_gate vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ one bleed finger, 1:100
xpbleed bleed bleed_gate vdd vdd sg13_lv_pmos w=180u l=0.13u ng=90 $ 16 mA at ss_hot, code 15, with the hot currents; short, for half the drain capacitance of L = 0.3 um
xcb bleed_gate vdd cap_cmim w=20u l=20u $ 0.6 pF, keeps the diode's noise, mirrored 100 times, out of the band

* untrimmed pMOS mirror
xpu_diode untrimmed untrimmed vdd vdd sg13_lv_pmos w=64u l=0.26u ng=4 $ 9.1 uA a finger, weak inversion for vcas headroom at ss
xptail vbt untrimmed vdd vdd sg13_lv_pmos w=160u l=0.26u ng=10 $ 91 uA, 1:40 of the 3.6 mA tail
xpfollower vgb untrimmed vdd vdd sg13_lv_pmos w=208u l=0.26u ng=13 $ 118 uA, near the follower's current density in one finger

* tail replica
xtailrep vbt vbt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 $ one tail finger, 1:40 of w=80u ng=40
xct vbt vss cap_cmim w=20u l=20u $ 0.6 pF on each untrimmed output

* cascode replica
* vcas sits one M2C VGS above a fixed share of vdd, so M2 and M2C share the
* 0.6 vdd that the level loop leaves them. A fixed drop on rppd set M2's VDS
* alone, and M2C was in triode at ss_hot from code 8 up.
xpcas vcas untrimmed vdd vdd sg13_lv_pmos w=64u l=0.26u ng=4 $ 36 uA
xcasrep vcas vcas cas_source vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one M2C finger near its density at tt
xrcastop vdd cas_source vss rppd w=1u l=16u b=0 $ 4.2 kohm, 190 uA, stiff against the 36 uA of xpcas
xrcas cas_source vss vss rppd w=1u l=7u b=0 $ 1.8 kohm, cas_source at 0.34 vdd, so M2 keeps about 0.34 vdd of VDS
xcc vcas vss cap_cmim w=20u l=20u

* follower replica
* It aims the follower outputs at 0.4 V, as high as the 48 um followers allow
* with vgb still below vdd at the slow corners.
xfolrep vgb vgb follower_source vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one follower finger
xrfol follower_source vss vss rppd w=1u l=13.2u b=0 $ 3.4 kohm, 0.4 V at 118 uA
xcf vgb vss cap_cmim w=20u l=20u

* trim pin pulls
* An open pin reads mid-scale, code 8. The pulls are copies of the reference
* mirrors at a few hundred nA or less, so a driven pin moves by well under a
* millivolt and the pull-up adds nothing measurable to the supply current.
xpull3 trim3 untrimmed vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 $ about 10 nA
xpull2 trim2 iref vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ about 0.3 uA
xpull1 trim1 iref vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xpull0 trim0 iref vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* estimated wire loads
xw1 vg1 vss cparasitic c=20f
xw3 vg3 vss cparasitic c=20f
xw2 vg2 vss cparasitic c=20f
xwc vcas vss cparasitic c=20f
xwg vgb vss cparasitic c=20f
xwt vbt vss cparasitic c=20f

.ends lna_bias
