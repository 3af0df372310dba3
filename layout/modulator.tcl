# modulator: the four drawn leaves stacked, joined in a channel on their left

proc draw_modulator {} {
    core::begin modulator

    set y 0.0
    foreach {cell instance} {fbsw Xfb comparator Xcmp ota Xota integrator Xint} {
        set y [expr {[core::leaf $cell $instance $y] + 2.0}]
    }

    # The summing nodes take the lines nearest the cells, so their metal3 is shortest, with the
    # outputs beside them and the clocks outermost.
    set x -2.0
    foreach connection {
        {sum_p Xint.sum_p Xota.sum_p}
        {sum_n Xint.sum_n Xota.sum_n}
        {vss Xint.vss Xota.vss Xcmp.vss Xfb.vss}
        {out_p Xint.out_p Xota.out_p Xcmp.inp}
        {out_n Xint.out_n Xota.out_n Xcmp.inn}
        {vdd Xint.vdd Xota.vdd Xcmp.vdd Xfb.vdd}
        {bp_p Xint.bp_p Xfb.bp_p}
        {bp_n Xint.bp_n Xfb.bp_n}
        {vocm Xota.vocm}
        {ib Xota.ib}
        {vcmi Xint.vcmi}
        {vneg Xint.vneg}
        {vpos Xint.vpos}
        {vrefp Xfb.vrefp}
        {vrefn Xfb.vrefn}
        {d Xcmp.q Xfb.d}
        {phi1 Xint.phi1 Xota.phi1 Xcmp.clk}
        {phi2 Xint.phi2 Xota.phi2 Xfb.phi2}
    } {
        core::column $x {*}$connection
        set x [expr {$x - 0.8}]
    }

    foreach net {vneg vpos vcmi vrefp vrefn vocm ib phi1 phi2 d vdd vss} {
        core::column_pin $net
    }
}
