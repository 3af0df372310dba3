# modulator: the four drawn leaves and the wires between their edge ports

proc draw_modulator {} {
    place::begin modulator

    # OTA over the comparator on one axis (x = 13), the integrator right of the OTA with its
    # summing nodes level with the OTA's, and the DAC under the integrator
    place::instance ota Xota 0 9.1
    place::instance comparator Xcmp 4.4 0
    place::instance integrator Xint 26.4 8.875
    place::instance fbsw Xfb 28.0 0

    # outputs down to the comparator's inputs, mirrored about the axis
    foreach {x_ota x_cmp} {8.71 7.775  17.29 18.225} {
        place::wire metal3 0.38 $x_ota 9.45 $x_ota 7.0
        place::wire metal3 0.3 $x_ota 7.0 $x_cmp 7.0
        place::via m3 m2 $x_cmp 7.0
        place::wire metal2 0.2 $x_cmp 7.0 $x_cmp 6.0
    }

    # Outputs up to the integrator's Ci plates on metal4, one each side of the summing-node
    # crossing. The vias down to the ports keep their metal3 1.34 um from the array's cap layer,
    # which comes within 0.16 um of the integrator's edge.
    set out_p_y [expr {8.875 + 18.49}]
    set out_n_y [expr {8.875 + 20.79}]
    place::via m3 m4 8.71 8.5
    place::wire metal4 0.3 8.71 8.5 24.45 8.5 24.45 $out_p_y
    place::via m4 m2 24.45 $out_p_y
    place::wire metal2 0.2 24.45 $out_p_y 26.6 $out_p_y
    place::via m3 m4 17.29 7.6
    place::wire metal4 0.3 17.29 7.6 25.55 7.6 25.55 $out_n_y
    place::wire metal4 0.38 25.55 $out_n_y 24.95 $out_n_y
    place::via m4 m2 24.95 $out_n_y
    place::wire metal2 0.2 24.95 $out_n_y 26.6 $out_n_y

    # Summing nodes cross between the cells: the OTA has sum_p above sum_n and the integrator
    # the reverse. Each drops or rises the same 1.645 um, one on metal2 and one on metal3.
    place::wire metal3 0.3 23.75 19.52 25.0 19.52
    place::via m3 m2 25.0 19.52
    place::wire metal2 0.2 25.0 19.52 25.0 17.875 26.6 17.875
    place::wire metal3 0.3 23.75 17.63 25.8 17.63 25.8 19.275
    place::via m3 m2 25.8 19.275
    place::wire metal2 0.2 25.8 19.275 26.6 19.275

    # DAC plates up to the integrator's bottom-plate switches
    place::wire metal2 0.2 27.245 9.1 27.245 7.95 34.945 7.95 34.945 7.2
    place::wire metal2 0.2 28.815 9.1 28.815 8.5 37.275 8.5 37.275 7.2

    # decision from the comparator to the DAC, and out on the bottom edge
    place::wire metal2 0.2 27.2 2.27 27.7 2.27
    place::wire metal2 0.2 27.7 -1.25 27.7 2.62 28.2 2.62
    place::port d metal2 27.55 -1.4 27.85 -1.1

    # vss: the two lower rails joined, up the right side to the integrator, across to the OTA
    place::rect metal1 27.35 0 28.0 0.48
    place::rect metal1 46.36 0 47.3 0.48
    place::via m1 m2 47.0 0.24
    place::wire metal2 0.3 47.0 -1.25 47.0 9.1
    place::via m1 m2 47.0 9.1
    place::port vss metal2 46.85 -1.4 47.15 -1.1
    place::rect metal2 23.9 9.1 26.2 9.6
    place::via m1 m2 26.0 9.2
    place::rect metal1 25.8 8.875 26.5 9.355

    # vdd: the two lower rails and wells joined, up the left side to the OTA, across to the integrator
    place::rect metal1 27.35 5.5 28.0 7.35
    place::rect nwell 27.3 5.26 28.05 6.15
    place::rect metal1 -0.4 5.5 4.4 6.15
    place::via m1 m2 -0.4 5.8
    place::rect metal2 -0.65 5.5 -0.15 41.6
    place::rect metal2 -0.65 41.1 0 41.6
    place::rect metal2 23.9 41.1 26.3 42.445
    place::via m1 m2 26.15 41.9
    place::rect metal1 26.0 41.965 26.5 42.445
    place::port vdd metal2 24.9 42.145 25.3 42.445

    # Clocks come in on the bottom edge and run round the outside, away from the summing nodes and
    # from vneg: up the left side to the comparator and the OTA, under the cells and up the right
    # side as far as the integrator's clock ports.
    place::wire metal2 0.3 -1.0 -1.25 -1.0 37.0
    place::port phi1 metal2 -1.15 -1.4 -0.85 -1.1
    place::wire metal2 0.3 -1.0 0.24 4.6 0.24
    place::via m2 m3 -1.0 37.0
    place::wire metal3 0.3 -1.0 37.0 0.4 37.0
    place::via m2 m3 -1.0 -1.25
    place::wire metal3 0.3 -1.0 -1.25 49.0 -1.25
    place::via m3 m2 49.0 -1.25
    place::wire metal2 0.3 49.0 -1.25 49.0 10.975
    place::via m2 m3 49.0 10.975
    place::wire metal3 0.3 48.2 10.975 49.0 10.975

    place::wire metal2 0.3 -1.6 -1.25 -1.6 37.8
    place::port phi2 metal2 -1.75 -1.4 -1.45 -1.1
    place::via m2 m3 -1.6 37.8
    place::wire metal3 0.3 -1.6 37.8 0.4 37.8
    place::via m2 m3 -1.6 -0.6
    place::wire metal3 0.3 -1.6 -0.6 49.6 -0.6
    place::via m3 m2 49.6 -0.6
    place::wire metal2 0.3 49.6 -0.6 49.6 11.625
    place::via m2 m3 49.6 11.625
    place::wire metal3 0.3 48.2 11.625 49.6 11.625
    place::via m3 m2 46.05 -0.6
    place::wire metal2 0.2 46.05 -0.6 46.05 0.15

    # references and bias out to the edges
    foreach {net y} {vocm 35.3 ib 33.35} {
        place::wire metal3 0.3 -2.05 $y 0.3 $y
        place::port $net metal3 -2.2 [expr {$y - 0.15}] -1.9 [expr {$y + 0.15}]
    }
    foreach {net y} {vpos 10.325 vneg 13.685 vcmi 17.225} {
        place::wire metal3 0.3 48.2 $y 50.05 $y
        place::port $net metal3 49.9 [expr {$y - 0.15}] 50.2 [expr {$y + 0.15}]
    }
    foreach {net x} {vrefn 34.21 vrefp 38.01} {
        place::wire metal2 0.3 $x 0.15 $x -1.25
        place::port $net metal2 [expr {$x - 0.15}] -1.4 [expr {$x + 0.15}] -1.1
    }
}
