.subckt jt_divider CLK RST_N Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VLP VLN VDD VSS

* reset, active high copy
xrn rst RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp rst RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* master clock of the first stage
* long channel keeps the crowbar charge of the 1 to 2 ns clock edges small
xkn clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkp clkb CLK VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first stage
* the master is reset only while CLK is high, when it is opaque and the slave follows it;
* with CLK low the master writes m7 = QB7 = 1 itself, so its write node and the slave's
* stay charged and the release shares no charge into QB7
xs7 clkb CLK rst Q7 QB7 m7 VLP VLN VDD VSS jt_tff
xr7 m7 rst r7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr7c r7 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ripple stages, each toggled when the stage before falls
* outputs swapped so that each stage resets to Q = 1
* Q7 is low in reset, so stage 6 keeps its slave open and needs its master reset too
xs6 Q7 QB7 rst QB6 Q6 m6 VLP VLN VDD VSS jt_tff
xr6 m6 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xs5 Q6 QB6 rst QB5 Q5 m5 VLP VLN VDD VSS jt_tff
xs4 Q5 QB5 rst QB4 Q4 m4 VLP VLN VDD VSS jt_tff
xs3 Q4 QB4 rst QB3 Q3 m3 VLP VLN VDD VSS jt_tff
xs2 Q3 QB3 rst QB2 Q2 m2 VLP VLN VDD VSS jt_tff
xs1 Q2 QB2 rst QB1 Q1 m1 VLP VLN VDD VSS jt_tff
xs0 Q1 QB1 rst QB0 Q0 m0 VLP VLN VDD VSS jt_tff

.ends jt_divider
