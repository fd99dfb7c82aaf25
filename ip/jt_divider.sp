.subckt jt_divider CLK RST_N Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VLP VLN VDD VSS

* first stage on the ring clock
xs7 CLK RST_N Q7 QB7 VLP VLN VDD VSS jt_tff

* ripple stages
* outputs swapped so that each stage resets to Q = 1; each stage is clocked by the cell Q of the stage before
xs6 QB7 RST_N QB6 Q6 VLP VLN VDD VSS jt_tff
xs5 QB6 RST_N QB5 Q5 VLP VLN VDD VSS jt_tff
xs4 QB5 RST_N QB4 Q4 VLP VLN VDD VSS jt_tff
xs3 QB4 RST_N QB3 Q3 VLP VLN VDD VSS jt_tff
xs2 QB3 RST_N QB2 Q2 VLP VLN VDD VSS jt_tff
xs1 QB2 RST_N QB1 Q1 VLP VLN VDD VSS jt_tff
xs0 QB1 RST_N QB0 Q0 VLP VLN VDD VSS jt_tff

.ends jt_divider
