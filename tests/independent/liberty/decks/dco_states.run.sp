* One run of decks/dco_states.sp: the DC states at one trim code. lc_dco.py fills in every
* dollar-sign name and lc_sim.py puts one such block per code into the deck's .control block
* (lines starting with * left out, the dc line's messages sent to a log of the runs); the
* deck's .meas lines are made within each dc run.
*   (trim levels) an `alter` of each trim pin's source to its level at the code
$trim_levels
dc Va 0 $vdd $vdd
