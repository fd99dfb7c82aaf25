.subckt jt_bias VBP VRP VRN VLP VLN SLOW VDD VSS

* widlar input, copies of iref, about 20 nA
* the narrow legs track the corners' currents in the same sense as I_T, which keeps
* the log term flatter and widens I_T's spread toward that of U_T / R_T
* slow mode opens the three-finger leg, so I_W falls by exactly four
xmwa wg VBP VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmwb wg VBP wb VDD sg13_lv_pmos w=0.45u l=40u ng=3 as=0.153p ad=0.153p ps=2.94u pd=2.94u
xmks wb SLOW VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* widlar pair, 1:6 by fingers
xmd wg wg VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmof df wg rf VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u
xmos ds wg rs VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u

* speed select at the drains, next to VRP, where an open switch does not leak
xmsf VRP SLOW df VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmss VRP SLOW ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* R_T, filter width, 4.1 Mohm a segment, four segments in slow mode
* each speed has its own chain, because a chain tapped for fast mode drags its
* idle upper segments along and slows the start-up by their RC
xrf rf VSS VSS rhigh w=0.5u l=1400u
xrs1 r1 VSS VSS rhigh w=0.5u l=1400u
xrs2 r2 r1 VSS rhigh w=0.5u l=1400u
xrs3 r3 r2 VSS rhigh w=0.5u l=1400u
xrs4 rs r3 VSS rhigh w=0.5u l=1400u

* ring lines, about 31 nA a unit at tt in fast mode
* diodes are stacks of the ring's own units, so the unit ratios hold at every corner
* line capacitors go to the far rail: the lines start fully on at power-up and settle
* from above instead of charging from zero
xmrp1 VRP VRP rp VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrp2 rp VRP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrp VRP VSS cap_cmim w=15u l=15u
xmrc VRN VRP VDD VDD sg13_lv_pmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn1 VRN VRN rn VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrn2 rn VRN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* vrn settles with its line capacitance times n UT over 3.6 nA in slow mode, and the gates
* on the line already hold about 0.4 pF; 15 um here gave 9.6 us a time constant and a
* slow line still settling at the ring bench's slow window at fs, 1.08 V, 70 C
xcrn VRN VDD cap_cmim w=8u l=8u

* logic lines, about 40 nA a unit at tt in fast mode
* VLP is fed from VRN rather than from VLN, whose diode leaves saturation at ff_hot
* in slow mode
xmlc VLN VRP VDD VDD sg13_lv_pmos w=0.3u l=2.72u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln1 VLN VLN ln VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln2 ln VLN VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcln VLN VDD cap_cmim w=20u l=20u
xmpc1 VLP VRN lp VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpc2 lp VRN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlp VLP VLP VDD VDD sg13_lv_pmos w=0.3u l=3.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclp VLP VSS cap_cmim w=20u l=20u

.ends jt_bias
