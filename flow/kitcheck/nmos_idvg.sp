* sg13_lv_nmos W=10u L=0.13u: ID(VGS) at VDS=50 mV, for Vth by Eq. 3.1
.param w_n=10u l_n=0.13u vds=0.05
.lib cornerMOSlv.lib {CORNER}
VD d 0 {vds}
VG g 0 0
XM1 d g 0 0 sg13_lv_nmos w={w_n} l={l_n}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0 1.2 1m
let id = -i(VD)
wrdata idvg.dat id
.endc
.end
