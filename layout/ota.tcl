# ota: folded cascode with switched-capacitor common-mode feedback

proc draw_ota {} {
    core::begin ota

    # tail
    core::mos XMt1 pfet_01v8 4 4
    core::mos XMt2 pfet_01v8 4 4
    core::mos XMt3 pfet_01v8 4 4
    core::mos XMt4 pfet_01v8 4 4

    # input pair ABBA
    core::mos XMip1 pfet_01v8_lvt 1.25 4
    core::mos XMin1 pfet_01v8_lvt 1.25 4
    core::mos XMin2 pfet_01v8_lvt 1.25 4
    core::mos XMip2 pfet_01v8_lvt 1.25 4

    # sinks ABBA twice, then the cascodes and top sources as pairs
    core::mos XMsp1 nfet_01v8 2 4
    core::mos XMsn1 nfet_01v8 2 4
    core::mos XMsn2 nfet_01v8 2 4
    core::mos XMsp2 nfet_01v8 2 4
    core::mos XMsp3 nfet_01v8 2 4
    core::mos XMsn3 nfet_01v8 2 4
    core::mos XMsn4 nfet_01v8 2 4
    core::mos XMsp4 nfet_01v8 2 4
    core::mos XMcnn nfet_01v8 0.5 2
    core::mos XMcnp nfet_01v8 0.5 2
    core::mos XMcpp pfet_01v8_lvt 4 2
    core::mos XMcpn pfet_01v8_lvt 4 2
    core::mos XMpp1 pfet_01v8 4 4
    core::mos XMpn1 pfet_01v8 4 4
    core::mos XMpn2 pfet_01v8 4 4
    core::mos XMpp2 pfet_01v8 4 4

    # common-mode feedback: sense capacitors, switches, refresh capacitors
    core::mim XCcp 2.09 2.09
    core::mim XCcn 2.09 2.09
    foreach name {XS1pp XS1np XS2pp XS2np XS3pp XS3np XS4pp XS4np} {
        core::mos $name pfet_01v8 0.42 0.15
    }
    foreach name {XS1pn XS1nn XS2pn XS2nn XS3pn XS3nn XS4pn XS4nn} {
        core::mos $name nfet_01v8 0.42 0.15
    }
    core::mim XCrp 2.09 2.09
    core::mim XCrn 2.09 2.09

    # bias and clock inverters
    core::mos XMbn nfet_01v8 2 4
    core::mos XMbc nfet_01v8 8 1
    core::mos XI1n nfet_01v8 0.42 0.15
    core::mos XI2n nfet_01v8 0.42 0.15
    core::mos XI1p pfet_01v8 0.84 0.15
    core::mos XI2p pfet_01v8 0.84 0.15
    core::mos XMu pfet_01v8 4 4
    core::mos XMb pfet_01v8 4 4

    # top plates go down with the rest of their nets
    foreach name {XCcp XCcn XCrp XCrn} {
        core::pad $name top {*}$core::pads($name,top) down
    }

    # Bias pins go up with their gates, so vbn and vbnc need no lower track joined across the
    # row. The wells go up too, for a vdd track between the clocks and the rest.
    core::lift XMbn.d XMbc.s XMbc.d XMb.s \
        XMu.b XMb.b XMt1.b XMt2.b XMt3.b XMt4.b XMip1.b XMin1.b XMin2.b XMip2.b XMcpp.b XMcpn.b \
        XMpp1.b XMpp2.b XMpn1.b XMpn2.b

    # The pair's drains meet at each A-B boundary, and XMcnn comes before XMcnp, so fold_p and
    # fold_n get tracks of nearly the same length.
    core::net vss XMbn.s XMsp1.s XMsn1.s XMsn2.s XMsp2.s XMsp3.s XMsn3.s XMsn4.s XMsp4.s \
        XI1n.s XI2n.s XMbn.b XMbc.b XMsp1.b XMsn1.b XMsn2.b XMsp2.b XMsp3.b XMsn3.b XMsn4.b XMsp4.b \
        XMcnp.b XMcnn.b XI1n.b XI2n.b \
        XS1pn.b XS2pn.b XS3pn.b XS4pn.b XS1nn.b XS2nn.b XS3nn.b XS4nn.b
    core::net fold_p XMin1.s XMin2.d XMsp1.d XMsp2.d XMsp3.d XMsp4.d XMcnp.s
    core::net tail XMt1.d XMt2.s XMt3.d XMt4.s XMip1.s XMin1.d XMin2.s XMip2.d
    core::net fold_n XMip1.d XMip2.s XMsn1.d XMsn2.d XMsn3.d XMsn4.d XMcnn.s
    core::net sum_p XMip1.g XMip2.g
    core::net ib XMu.s XMu.g XMb.g XMt1.g XMt2.g XMt3.g XMt4.g XMcpp.g XMcpn.g XS4pn.s XS4pp.s XS4nn.s XS4np.s
    core::net sum_n XMin1.g XMin2.g

    # Outputs mirrored about cmfb. Their tracks run from the cell's left edge, so the nets
    # beside them are ones that stop short of the left part.
    core::net rp_gate XS2pn.d XS2pp.d XS4pn.d XS4pp.d XCrp.bot
    core::net top_p XMpp1.s XMpp2.s XMcpp.s
    core::net out_p XMcnp.d XMcpp.d XS1pn.d XS1pp.d XCcp.top
    core::net rp_out XS1pn.s XS1pp.s XS3pn.d XS3pp.d XCrp.top
    # Its joining riser goes between those of ib and vdd: uneven clock coupling into cmfb is
    # pumped onto it every cycle and moves the output common mode.
    core::net cmfb XMpp1.g XMpp2.g XMpn1.g XMpn2.g XS2pn.s XS2pp.s XS2nn.s XS2np.s XCcp.bot XCcn.bot
    core::net rn_out XS1nn.s XS1np.s XS3nn.d XS3np.d XCrn.top
    core::net out_n XMcnn.d XMcpn.d XS1nn.d XS1np.d XCcn.top
    core::net top_n XMpn1.s XMpn2.s XMcpn.s
    core::net rn_gate XS2nn.d XS2np.d XS4nn.d XS4np.d XCrn.bot

    # bias lines, above the row only
    core::net vbn XMbn.d XMbn.g XMbc.s XMsp1.g XMsn1.g XMsn2.g XMsp2.g XMsp3.g XMsn3.g XMsn4.g XMsp4.g
    core::net vbnc XMb.s XMbc.d XMbc.g XMcnp.g XMcnn.g

    core::net vdd XMu.d XMb.d XMt1.s XMt2.d XMt3.s XMt4.d XMpp1.d XMpp2.d XMpn1.d XMpn2.d XI1p.s XI2p.s \
        XMu.b XMb.b XMt1.b XMt2.b XMt3.b XMt4.b XMip1.b XMin1.b XMin2.b XMip2.b XMcpp.b XMcpn.b XMpp1.b XMpp2.b XMpn1.b XMpn2.b \
        XI1p.b XI2p.b XS1pp.b XS2pp.b XS3pp.b XS4pp.b XS1np.b XS2np.b XS3np.b XS4np.b
    core::net vocm XS3pn.s XS3pp.s XS3nn.s XS3np.s

    # clocks outermost
    core::net phi1_b XI1n.d XI1p.d XS1pp.g XS2pp.g XS1np.g XS2np.g
    core::net phi2_b XI2n.d XI2p.d XS3pp.g XS4pp.g XS3np.g XS4np.g
    core::net phi1 XI1n.g XI1p.g XS1pn.g XS2pn.g XS1nn.g XS2nn.g
    core::net phi2 XI2n.g XI2p.g XS3pn.g XS4pn.g XS3nn.g XS4nn.g

    core::finish ota

    # sum_n's track runs on to sum_p's last gate, so both summing nodes carry the same wire
    lassign $core::tracks(sum_n) y left right
    set end [lindex $core::tracks(sum_p) 2]
    core::paint_box metal3 $right [expr {$y - 0.2}] $end [expr {$y + 0.2}]

    foreach net {sum_p sum_n out_p out_n vocm ib phi1 phi2 vdd vss} {
        core::pin $net
    }
}
