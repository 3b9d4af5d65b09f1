* ============================================================================
* lshift.spice  vddd to vdd level shifter, no static current
* ============================================================================
* vddd and vdd are apart by up to 0.24 V either way. The pull-downs are
* driven from the vddd side and must win against the cross-coupled loads
* with vddd at 1.08 V and vdd at 1.32 V when slow and cold.

.subckt lshift in out vddd vdd vss

* ---------------------------------------------------------------- input phases
XMip   inb   in    vddd  vddd  sg13_lv_pmos w=1u   l=0.13u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XMin   inb   in    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---------------------------------------------------------------- latch
XMdp   lb    in    vss   vss   sg13_lv_nmos w=2u   l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u   ; eight times the load's W/L
XMdn   lt    inb   vss   vss   sg13_lv_nmos w=2u   l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
XMlp   lb    lt    vdd   vdd   sg13_lv_pmos w=0.5u l=0.25u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMln   lt    lb    vdd   vdd   sg13_lv_pmos w=0.5u l=0.25u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---------------------------------------------------------------- output
* lt follows in at vdd levels; the inverter pair gives it a full drive.
XMbp   ob    lt    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XMbn   ob    lt    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMop   out   ob    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
XMon   out   ob    vss   vss   sg13_lv_nmos w=1u   l=0.13u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
.ends lshift
