.subckt jt_filter P VOUT SLOW RUN VDD VSS

* speed select, minimum size
xmfn fast SLOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfp fast SLOW VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first section, 4 MOhm x 33.75 pF with R_L, 12 MOhm added in slow mode
* The rhigh segments' own capacitance adds about 2 pF at VOUT and slows the step, so C1
* and C2 sit 10 % below the even 0.15 ms split; at ss_cold the full-scale step then
* settles in about 2.8 ms from the write, against 3.06 ms before.
* Switches on signal nodes stay at minimum length. With 1u-long switches VOUT sat
* 12 mV (fast) to 25 mV (slow) above P at ff_hot, against 0.1 mV now. These two are
* wider to keep their on resistance small against R_L at ss_cold.
xmh1 P RUN p1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr1 p1 n1 VSS rhigh w=0.5u l=3706u
xmb1 p1 fast n1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1 n1 VSS cap_cmim w=150u l=150u

* second section, 20 MOhm x 6.75 pF, 60 MOhm added in slow mode
xr2 n1 n2 VSS rhigh w=0.5u l=6176u
xr3 n2 n3 VSS rhigh w=0.5u l=18528u
xmb3 n2 fast n3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmh2 n3 RUN VOUT VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2 VOUT VSS cap_cmim w=67.1u l=67.1u

.ends jt_filter
