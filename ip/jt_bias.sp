.subckt jt_bias VBP VRP VRN VLP VLN SLOW VDD VSS

* speed select, static input
xmsn slowb SLOW VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsp slowb SLOW VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* widlar input, four copies of iref at about 9 nA a leg
* three legs open in slow mode, so the log term keeps its value when R_T is stretched
xmw1 wg VBP VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw2 wg VBP ws2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw3 wg VBP ws3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw4 wg VBP ws4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long switches keep the open legs' leakage out of I_W at ff_hot
xmk2 ws2 SLOW VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk3 ws3 SLOW VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk4 ws4 SLOW VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* widlar pair 1:4, weak inversion, large area against offset
xm1 wg wg VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one output device a speed, selected at its drain, because an nmos shorting
* rhigh segments near VSS leaks a nanoampere at ff_hot
xm2f df wg rtf VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2s ds wg rt VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdf df SLOW VRP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmds ds slowb VRP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* widlar resistor, filter width, 2.07 Mohm a segment
* fast mode uses the lower two segments, slow mode all eight, so I_T falls by four
xrt0 rt rt0 VSS rhigh w=0.5u l=700u b=0
xrt1 rt0 rt1 VSS rhigh w=0.5u l=700u b=0
xrt2 rt1 rt2 VSS rhigh w=0.5u l=700u b=0
xrt3 rt2 rt3 VSS rhigh w=0.5u l=700u b=0
xrt4 rt3 rt4 VSS rhigh w=0.5u l=700u b=0
xrt5 rt4 rtf VSS rhigh w=0.5u l=700u b=0
xrt6 rtf rt6 VSS rhigh w=0.5u l=700u b=0
xrt7 rt6 VSS VSS rhigh w=0.5u l=700u b=0

* ring pmos line, I_T into two stacked units
xmrp1 rp1 VRP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrp2 VRP VRP rp1 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrp VRP VDD cap_cmim w=26u l=26u

* ring nmos line, I_T/2 into four stacked ring units (0.15u x 10u)
* the long unit keeps VRN above 4 U_T at ff_hot, so the diode stays saturated
xmrn1 rn1 VRP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn2 rn2 VRP rn1 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn3 rn3 VRP rn2 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn4 VRN VRP rn3 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn5 VRN VRN rn5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrn6 rn5 VRN rn6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrn7 rn6 VRN rn7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrn8 rn7 VRN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcrn VRN VSS cap_cmim w=26u l=26u

* logic nmos line, I_T/2 into three stacked units
* three rather than four because a unit at half supply gains a third from DIBL
xmln1 ln1 VRP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln2 ln2 VRP ln1 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln3 ln3 VRP ln2 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln4 VLN VRP ln3 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln5 VLN VLN ln5 VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln6 ln5 VLN ln6 VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln7 ln6 VLN VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcln VLN VSS cap_cmim w=52u l=52u

* logic pmos line
xmlp1 lp1 VLN VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp2 lp2 VLN lp1 VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp3 VLP VLN lp2 VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp4 VLP VLP lp4 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp5 lp4 VLP lp5 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp6 lp5 VLP lp6 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlp7 lp6 VLP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclp VLP VDD cap_cmim w=52u l=52u

.ends jt_bias
