.subckt jt_ring EN VRP VRN CLK VDD VSS

* five starved stages, two ring units on each side
* two units because every drawn node carries about as much wiring capacitance as its
* timing capacitor (extracted layout, 2.1 to 3.7 fF beside 2.23 fF)
* the timing capacitors are cmim, so the period follows the filter's C as well as its R

* nand stage, n0 held high while EN is low
xmp0 a0 VRP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xmc0 n0 n4 a0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xme0 n0 EN a0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc0 n0 n4 m0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xne0 m0 EN b0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns0 b0 VRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xc0 n0 VSS cap_cmim w=1.22u l=1.22u

* stage 1
xmp1 a1 VRP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xmc1 n1 n0 a1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc1 n1 n0 b1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns1 b1 VRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xc1 n1 VSS cap_cmim w=1.22u l=1.22u

* stage 2
xmp2 a2 VRP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xmc2 n2 n1 a2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc2 n2 n1 b2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns2 b2 VRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xc2 n2 VSS cap_cmim w=1.22u l=1.22u

* stage 3
xmp3 a3 VRP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xmc3 n3 n2 a3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc3 n3 n2 b3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns3 b3 VRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xc3 n3 VSS cap_cmim w=1.22u l=1.22u

* stage 4
xmp4 a4 VRP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xmc4 n4 n3 a4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc4 n4 n3 b4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns4 b4 VRN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xc4 n4 VSS cap_cmim w=1.22u l=1.22u

* sharpener, four units a side, then sixteen
* starving devices are fingers of the ring's own units: with single wide devices the
* P to N ratio moved with the narrow-width effect and the duty cycle with it
* the first stage's pmos switch is twice the nmos width, which centres the duty cycle
xmt1 at1 VRP VDD VDD sg13_lv_pmos w=1.2u l=1u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
xmu1 t1 n2 at1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnu1 t1 n2 bt1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnt1 bt1 VRN VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xmt2 at2 VRP VDD VDD sg13_lv_pmos w=4.8u l=1u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xmu2 t2 t1 at2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnu2 t2 t1 bt2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnt2 bt2 VRN VSS VSS sg13_lv_nmos w=2.4u l=10u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u

* clock driver, lengthened for 1 to 2 ns edges into about 10 fF
xmd CLK t2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnd CLK t2 VSS VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends jt_ring
