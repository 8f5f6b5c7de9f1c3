# Kit check

ngspice, one thread per run; targets from flow/kitcheck/targets.json; Vth by Eq. 3.1 from a 1 mV sweep at VDS = 50 mV, W = 10 um, L = 0.13 um.

| quantity | corner | target | tolerance | measured | pass |
|---|---|---|---|---|---|
| NMOS Vth (Eq. 3.1) | mos_tt | 0.5000 V | ± 2 mV | 0.4997 V | yes |
| NMOS Vth (Eq. 3.1) | mos_ff | 0.4370 V | ± 2 mV | 0.4373 V | yes |
| NMOS Vth (Eq. 3.1) | mos_ss | 0.5520 V | ± 2 mV | 0.5520 V | yes |
| rppd R W=1u L=38.42u | res_typ | 10.000 kOhm | ± 1 % | 9.941 kOhm | yes |
