* One run of decks/pfd_pulse.sp: one trial pulse. lc_pfd.py fills in every dollar-sign name
* and lc_sim.py puts one such block per trial into the deck's .control block (lines starting
* with * left out, the tran line's messages sent to a log of the runs).
*   $pwl_a $pwl_b  the clocks' PWL points          $load  both outputs' load (pF)
*   $t_set (ns)    when qa must be high: after the pulse, before cb rises
*   $t_clear (ns)  when qa and qb must be low: after cb's rise has cleared both
*   $tstep $tstop $tmax  the run's step and length
alter clqa = $load
alter clqb = $load
alter @vca[pwl] = [ $pwl_a ]
alter @vcb[pwl] = [ $pwl_b ]
tran $tstep $tstop 0 $tmax
meas tran qa_set FIND v(qa) AT=${t_set}n
meas tran qa_clear FIND v(qa) AT=${t_clear}n
meas tran qb_clear FIND v(qb) AT=${t_clear}n
