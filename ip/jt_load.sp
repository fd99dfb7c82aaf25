.subckt jt_load P VSS

* 4 MOhm at tt for 400 mV at 100 nA, same width as every rhigh in the design
xrl P VSS VSS rhigh w=0.5u l=1235u

.ends jt_load
