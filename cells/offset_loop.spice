* offset-cancellation loop

* keeper amplifier: two-stage buffer for the offset store
* The second stage's PMOS runs at the mirror's current density, so the first stage's output sits
* at the diode's voltage and the buffer has no systematic offset. The PMOS are lvt: with
* regular devices the mirror sat below the pair's source at ss_cold and the keeper failed.
* A cell of its own so that a testbench can break the loop at INN.
.subckt keeper_amp VDDA VSS VBN INP INN OUT

* input pair, 20 um2 a device for about 1 mV (sigma) of offset
XM1 D1 INN S VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 G2 INP S VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 G2 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, half a VBN unit: about 0.25 uA
XM5 S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: eight times the diode, at eight times its current against two VBN units (1 uA)
XM6 OUT G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM7 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, about 0.8 pF
XC1 G2 OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends keeper_amp

* A slow transconductor integrates the O5 offset onto C_F's P plate; a degenerated auxiliary pair
* turns the difference between the plates into a current in stage 2's loads. The N plate stays on
* REF through a switch matched to the P plate's. While isolated and awake a keeper holds the
* integrator output X at the P plate, and the hand-over between them is make-before-break at
* both edges, so no charge is shared onto C_F as the store is cut and reconnected.
.subckt offset_loop VDD VDDA VSS VBN SENSEP SENSEN INJP INJN ISOLATE ISOLATEB SLEEPB

* sense pair, 6 nA a side
* 64 um2 a device: the pair adds about 0.6 mV (sigma) to O5's offset
XM1 DA SENSEP ST VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 DB SENSEN ST VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sense tail: two stacks of four long devices, about 12 nA
* L=18, because the ss models of W=0.42 devices longer than that have a negative Pclm and stop ngspice
XM3 ST VBN STA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 STA VBN STB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 STB VBN STC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 STC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM56 ST VBN STD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM57 STD VBN STE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM58 STE VBN STF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM59 STF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS diodes of the pair, 80 um2 for matching
XM7 DA DA VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 DB DB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* B side turned over at full current, so that both output copies come from nA diodes
XM9 NB DB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM10 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output copies into X, about 50 pA each, which sets the loop's corner near 40 Hz
* Two W=1.8 PMOS and two W=3 NMOS units of L=20 in series balance the two ratios at tt. PMOS and
* NMOS stacks drift apart over corners, which moves O5's offset to +2.6 mV at ss_cold and -1.9 mV
* at ff_hot. The models hold no bin longer than L=20.
XM11 X DAG XA VDDA sky130_fd_pr__pfet_01v8 W=1.8 L=20 ad=0.52 as=0.52 pd=4.18 ps=4.18
XM54 XA DAG VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.8 L=20 ad=0.52 as=0.52 pd=4.18 ps=4.18
XM12 X NBG XB VSS sky130_fd_pr__nfet_01v8 W=3 L=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM55 XB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* copy gates held with C_F
* The diodes wake at nA: NB comes from below and was still 9 mV low 16 us after wake at ff_hot,
* and DA comes from above, so the copies pushed 1 to 3 fC onto the plate early in each window.
* The copies' gates (DAG, NBG) are cut from the diodes with the plates, hold their level on
* their own gate capacitance, and rejoin settled diodes.
XM72 NB MAIN NBG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM73 NB MAINB NBG VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM74 DA MAIN DAG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM75 DA MAINB DAG VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamps for sleep
* Hold NB at VSS so that it wakes from below with the copy off; local SLEEP from SLEEPB on VDD.
XM13 SLEEPL SLEEPB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 SLEEPL SLEEPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 NB SLEEPL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference for the N plate: two NMOS diodes at 0.1 uA, so the auxiliary tails keep one V_GS of headroom
XM16 RP RP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 RP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18 REF RP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 REF REF RM VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 RM RM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hand-over timing, on VDD
* ISOLATED lags ISOLATE through a starved inverter into a MIM capacitor. The main switches are
* open only while both are high, and the keeper is on while either is, so each edge overlaps the
* two, by 5 to 17 ns over corners.
* Keep the overlaps short. While both switches conduct, the keeper's offset drives charge through
* the P plate's main switch, and overlaps of 14 and 20 ns at ff_hot left 0.03 mV on the plate for
* 5 mV of offset. Below about 3 ns the keeper lets go of X before the main switch is fully on.
XM21 ISOLATEDB ISOLATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 ISOLATEDB ISOLATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC9 ISOLATEDB VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XM23 ISOLATED ISOLATEDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM24 ISOLATED ISOLATEDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MAIN = NAND(ISOLATE, ISOLATED), high while the main switches conduct
XM25 MAIN ISOLATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM26 MAIN ISOLATED VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM27 MAIN ISOLATE MN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM28 MN ISOLATED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM29 MAINB MAIN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM30 MAINB MAIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* KEEPB = NOR(ISOLATE, ISOLATED), low while the keeper holds X
XM31 KP ISOLATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM32 KEEPB ISOLATED KP VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM33 KEEPB ISOLATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM34 KEEPB ISOLATED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM35 KEEP KEEPB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM36 KEEP KEEPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* main switches, matched: X to the P plate, REF's buffer to the N plate
* long for leakage; PMOS wells on VDD because VDDA floats in sleep
XM37 X MAIN CFP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM38 X MAINB CFP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM39 REFB MAIN CFN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM40 REFB MAINB CFN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper, biased whenever the channel is awake
* It must be settled before it takes X: started only with isolate, it dragged the plate 0.7 mV
* in the hand-over, and cut as it let go, its output kicked the plate 0.5 mV.
XKEEP VDDA VSS VBN CFP KO KO keeper_amp
* keeper switch, CMOS with its well on VDD; short, so its own charge is small
XM48 KO KEEP X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM49 KO KEEPB X VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dummies of the P plate's main switch, half size, in antiphase
* At reconnection the closing switch kicked X and the keeper's output by several mV, and the kick
* ran into the P plate before the keeper let go. The dummies give back the X side's share. They
* sit on KO, not X, because their leakage on X moved O5 by up to 1.8 mV.
XM76 KO MAINB KO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM77 KO MAIN KO VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REF buffer, the keeper's twin
* It drives the N plate's switch from as low an impedance as the keeper gives the P plate's at
* both edges, so the two switches split their charge alike. On the bare REF diode, the closing
* switch lifted REF 3 mV and left 0.05 mV more on the N plate than on the P plate at ss_cold.
XREFBUF VDDA VSS VBN REF REFB REFB keeper_amp

* C_F, 20 pF a plate in four 5 pF units
XC1 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC2 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC3 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC4 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC5 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC6 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC7 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC8 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* auxiliary pair, degenerated so that +-0.3 V on C_F spans the whole correction
XM50 INJP CFP AS1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM51 INJN CFN AS2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 AS1 AS2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=310
* aux half tails, 0.1 uA each; large area because their flicker noise lands straight on O2
XM52 AS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53 AS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends offset_loop
