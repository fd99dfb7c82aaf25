.subckt jt_tff CKM CKS RST Q QB M VLP VLN VDD VSS

* master latch, M takes QB while CKM is high
* one header per side: a header shared by both sides is drained by the side being
* written, so the other side cannot rise and the latch hangs near its metastable point
xhm1 vm1 VLP VDD VDD sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xhm2 vm2 VLP VDD VDD sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpm1 M mb vm1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm2 mb M vm2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnm1 M mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnm2 mb M VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* master write, ratioed against the headers
* the footer sits above the clock device so that it also limits the discharge of xm,
* which floats near VDD - Vt between writes; its inner drain strips face xm to keep
* the charge shared into a high latch node small
xdm1 M Q xm VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdm2 mb QB xm VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfm xm VLN ym VSS sg13_lv_nmos w=4.8u l=1u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcm ym CKM VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave latch, Q takes M while CKS is high
xhs1 vs1 VLP VDD VDD sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xhs2 vs2 VLP VDD VDD sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xps1 Q QB vs1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps2 QB Q vs2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave write
xds1 Q mb xs VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xds2 QB M xs VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfs xs VLN ys VSS sg13_lv_nmos w=4.8u l=1u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcs ys CKS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reset, Q low
xrs Q RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends jt_tff
