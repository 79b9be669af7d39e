# blocks/dcdl/params.tcl -- the device sizes of the 8-bit line, the one source the schematic
# generator (schgen.tcl) and the layout (layout.tcl) both read.  um; see README.md for the why.
# fine_ft 1: the fine stage's pfet loads sit on local FT rails (the schematic always draws them).
array set P {
    l_tap   0.17
    wn_inv  0.63   wp_inv  1.26
    wn_nand 1.26   wp_nand 1.615
    wn_dm   0      wp_dm   0
    l_mux   0.15
    wn_mx   0.42   wp_mx   0.84   wne_mx 0.42   wpe_mx 0.84
    wn_mr   1.26   wp_mr   2.52   wne_mr 1.26   wpe_mr 2.52
    nroot   3
    l_fine  0.15
    wn_fd   1.00   wp_fd   2.00
    wn_fu   7.5   wp_fu   4.7   l_fu   0.17
    wn_fo   2.52   wp_fo   5.04
    wn_fc   0.84   wp_fc   1.68
    ctl_leaf  4    ctl_mid 2      ctl_root 1
    fine_ft   1
}
