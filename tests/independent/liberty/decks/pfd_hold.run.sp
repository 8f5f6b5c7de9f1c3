* One run of decks/pfd_hold.sp: one held state. lc_pfd.py fills in every dollar-sign name and
* lc_sim.py puts one such block per state into the deck's .control block (lines starting with
* * left out, the tran line's messages sent to a log of the runs).
*   $pwl_a $pwl_b  the edges that put the cell in the state
*   $t_from $t_to (ns)  the averaging interval, after the hold
*   $tstep $tstop $tmax  the run's step and length
alter @vca[pwl] = [ $pwl_a ]
alter @vcb[pwl] = [ $pwl_b ]
tran $tstep $tstop 0 $tmax
meas tran q_from FIND v(qsup) AT=${t_from}n
meas tran q_to FIND v(qsup) AT=${t_to}n
meas tran qa_end FIND v(qa) AT=${t_to}n
meas tran qb_end FIND v(qb) AT=${t_to}n
