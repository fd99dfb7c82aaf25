.subckt jt_mirror IREF VCASC S VDD VSS

* gate line strapped to the pin by a short resistor, which carries no current
* a resistor keeps the solver smooth where a zero-current MOS tie did not
xrtie IREF g VSS rhigh w=0.5u l=2u

* reference and output
* long channel for matching, 1:1
xm1 x1 g VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 S g VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference branch
* the dummy switch and the cascode copy the output path, so both drains sit at the same voltage
xmdum x2 VSS x1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc IREF VCASC x2 VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias, 12.5 nA copy of IREF
xm3 nb g VDD VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmn1 nb nb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 VCASC nb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* xma runs in triode under xmb, which has the cascode's size.
* Its drop follows VDD and puts ya, and so the mirror drains, 0.15 to 0.21 V below VDD
* over the corners. A VSS-referred stack can't hold both ss_cold and ff_hot.
xma ya VCASC VDD VDD sg13_lv_pmos w=0.15u l=18u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb VCASC VCASC ya VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends jt_mirror
