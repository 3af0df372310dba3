# fbsw: one-bit feedback DAC

proc draw_fbsw {} {
    core::begin fbsw

    # NMOS half: buffers, select gates, then the reference switches
    core::mos XI1n nfet_01v8 0.42 0.5
    core::mos XI2n nfet_01v8 0.42 1
    core::mos XI3n nfet_01v8 0.42 0.15
    core::mos XAn1 nfet_01v8 0.84 0.15
    core::mos XAn2 nfet_01v8 0.84 0.15
    core::mos XAIn nfet_01v8 0.42 0.15
    core::mos XBn1 nfet_01v8 0.84 0.15
    core::mos XBn2 nfet_01v8 0.84 0.15
    core::mos XBIn nfet_01v8 0.42 0.15
    core::mos XUPn nfet_01v8 0.42 0.15
    core::mos XUNn nfet_01v8 0.42 0.15
    core::mos XDPn nfet_01v8 0.42 0.15
    core::mos XDNn nfet_01v8 0.42 0.15

    # PMOS half, mirrored
    core::mos XUPp pfet_01v8 0.42 0.15
    core::mos XUNp pfet_01v8 0.42 0.15
    core::mos XDPp pfet_01v8 0.42 0.15
    core::mos XDNp pfet_01v8 0.42 0.15
    core::mos XBIp pfet_01v8 0.84 0.15
    core::mos XBp1 pfet_01v8 0.42 0.15
    core::mos XBp2 pfet_01v8 0.42 0.15
    core::mos XAIp pfet_01v8 0.84 0.15
    core::mos XAp1 pfet_01v8 0.42 0.15
    core::mos XAp2 pfet_01v8 0.42 0.15
    core::mos XI3p pfet_01v8 0.84 0.15
    core::mos XI2p pfet_01v8 0.84 1
    core::mos XI1p pfet_01v8 0.84 0.5

    # supplies and ports
    core::net vss XI1n.s XI2n.s XI3n.s XAn2.s XAIn.s XBn2.s XBIn.s \
        XI1n.b XI2n.b XI3n.b XAn1.b XAn2.b XAIn.b XBn1.b XBn2.b XBIn.b XUPn.b XUNn.b XDPn.b XDNn.b
    core::net vdd XI1p.s XI2p.s XI3p.s XAp1.s XAp2.s XAIp.s XBp1.s XBp2.s XBIp.s \
        XI1p.b XI2p.b XI3p.b XAp1.b XAp2.b XAIp.b XBp1.b XBp2.b XBIp.b XUPp.b XUNp.b XDPp.b XDNp.b
    core::net vrefp XUPn.s XUPp.s XDNn.s XDNp.s
    core::net vrefn XUNn.s XUNp.s XDPn.s XDPp.s
    core::net bp_p XUPn.d XUPp.d XDPn.d XDPp.d
    core::net bp_n XUNn.d XUNp.d XDNn.d XDNp.d
    core::net phi2 XI1n.g XI1p.g
    core::net d XI3n.g XI3p.g XAp2.g XAn2.g

    # inner nets
    core::net phi2_b XI1n.d XI1p.d XI2n.g XI2p.g
    core::net phi2_buf XI2n.d XI2p.d XAp1.g XAn1.g XBp1.g XBn1.g
    core::net d_b XI3n.d XI3p.d XBp2.g XBn2.g
    core::net up_b XAp1.d XAp2.d XAn1.d XAIn.g XAIp.g XUPp.g XUNp.g
    core::net up_mid XAn1.s XAn2.d
    core::net down_b XBp1.d XBp2.d XBn1.d XBIn.g XBIp.g XDPp.g XDNp.g
    core::net down_mid XBn1.s XBn2.d
    core::net up XAIn.d XAIp.d XUPn.g XUNn.g
    core::net down XBIn.d XBIp.d XDPn.g XDNn.g

    core::finish fbsw
    foreach net {d phi2 vrefp vrefn bp_p bp_n vdd vss} {
        core::pin $net
    }
}
