* One run of decks/dco_states.sp: the DC states at one trim code. lc_dco.py fills in every
* dollar-sign name and puts one such block per code into the deck's .control block (lines
* starting with * left out); the deck's .meas lines are made after each run.
*   (trim levels) an `alter` of each trim pin's source to its level at the code
$trim_levels
dc Va 0 $vdd $vdd
