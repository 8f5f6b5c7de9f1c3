* rppd W=1u L=38.42u at res_typ: R = V/I at 1 V across it
.param vr=1
.lib cornerRES.lib res_typ
VR p 0 {vr}
XR1 p 0 0 rppd w=1e-6 l=38.42e-6 m=1 b=0
.dc VR 0 1 0.5
.meas dc ir find i(VR) at=1
.meas dc r param='-1/ir'
.control
set num_threads=1
.endc
.end
