.subckt jt_mirror IREF VCASC S VDD VSS

* reference and output
* 4u x 40u keeps the current mismatch near 0.3 % (one sigma) with little gate leakage
xm1 x1 IREF VDD VDD sg13_lv_pmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 S IREF VDD VDD sg13_lv_pmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference branch, a copy of the output path
xmdum x2 VSS x1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc IREF VCASC x2 VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias, about 13 nA
* xmb runs at 40 times the current density of the cascodes, so its extra drop puts
* both mirror drains 0.20 to 0.26 V below VDD at every corner, which a stack referred
* to VSS cannot do
xm3 nb IREF VDD VDD sg13_lv_pmos w=0.5u l=70u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 nb nb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 VCASC nb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb VCASC VCASC VDD VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends jt_mirror
