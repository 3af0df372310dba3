# comparator: StrongARM latch with buffered SR latch

proc draw_comparator {} {
    core::begin comparator

    # left buffer, then the StrongARM mirrored about the tail
    core::mos XBnn nfet_01v8 0.42 0.5
    core::mos XBnp pfet_01v8 0.42 0.5
    core::mos XMrdn pfet_01v8 0.42 0.5
    core::mos XMrn pfet_01v8 0.42 0.5
    core::mos XMun pfet_01v8 0.42 0.5
    core::mos XMln nfet_01v8 0.42 0.5
    core::mos XMip nfet_01v8 0.42 0.15
    core::mos XMt nfet_01v8 0.42 8
    core::mos XMin nfet_01v8 0.42 0.15
    core::mos XMlp nfet_01v8 0.42 0.5
    core::mos XMup pfet_01v8 0.42 0.5
    core::mos XMrp pfet_01v8 0.42 0.5
    core::mos XMrdp pfet_01v8 0.42 0.5
    core::mos XBpp pfet_01v8 0.42 0.5
    core::mos XBpn nfet_01v8 0.42 0.5

    # SR latch
    core::mos XQn1 nfet_01v8 0.42 0.5
    core::mos XQn2 nfet_01v8 0.42 0.5
    core::mos XSn1 nfet_01v8 0.42 0.5
    core::mos XSn2 nfet_01v8 0.42 0.5
    core::mos XQp1 pfet_01v8 0.42 2
    core::mos XQp2 pfet_01v8 0.42 2
    core::mos XSp1 pfet_01v8 0.42 0.5
    core::mos XSp2 pfet_01v8 0.42 0.5

    # The latch's inner nodes come first, paired, so both sides see the same neighbours.
    core::net tail XMt.d XMip.s XMin.s
    core::net drain_p XMip.d XMln.s XMrdn.d
    core::net drain_n XMin.d XMlp.s XMrdp.d
    core::net outn XMln.d XMun.d XMrn.d XMlp.g XMup.g XBnn.g XBnp.g
    core::net outp XMlp.d XMup.d XMrp.d XMln.g XMun.g XBpn.g XBpp.g
    core::net inp XMip.g
    core::net inn XMin.g
    core::net vss XMt.s XBnn.s XBpn.s XQn1.s XQn2.s XSn1.s XSn2.s \
        XBnn.b XMln.b XMip.b XMt.b XMin.b XMlp.b XBpn.b XQn1.b XQn2.b XSn1.b XSn2.b
    core::net vdd XMun.s XMup.s XMrn.s XMrp.s XMrdn.s XMrdp.s XBnp.s XBpp.s XQp1.s XSp1.s \
        XBnp.b XMrdn.b XMrn.b XMun.b XMup.b XMrp.b XMrdp.b XBpp.b XQp1.b XQp2.b XSp1.b XSp2.b
    core::net clk XMt.g XMrn.g XMrp.g XMrdn.g XMrdp.g

    # buffers and SR latch
    core::net set XBnn.d XBnp.d XSp1.g XSn1.g
    core::net reset XBpn.d XBpp.d XQp1.g XQn1.g
    core::net q XQp2.d XQn1.d XQn2.d XSp2.g XSn2.g
    core::net qb XSp2.d XSn1.d XSn2.d XQp2.g XQn2.g
    core::net q_mid XQp1.d XQp2.s
    core::net qb_mid XSp1.d XSp2.s

    core::finish comparator
    foreach net {inp inn clk q qb vdd vss} {
        core::pin $net
    }
}
