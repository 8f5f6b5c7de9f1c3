# thr_tap layout: the template's ties alone, as narrow as the ntap strip allows: its
# Activ holds one contact with its enclosure, inside the NWell by NW.e on both sides.
proc thr_tap::draw {spec sizes} {
    set strip [expr {2 * [rules::um NW.e] + [rules::um Cnt.a] + 2 * [rules::um Cnt.c]}]
    set w [tpl::sites_for $strip]
    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    return $w
}
