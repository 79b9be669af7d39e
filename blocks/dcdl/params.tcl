# blocks/dcdl/params.tcl -- the device sizes of the 8-bit line, the one source the schematic
# generator (schgen.tcl) and the layout (layout.tcl) both read.  um; see README.md for the why.
array set P {
    l_tap   0.15
    wn_inv  0.42   wp_inv  0.84
    wn_nand 0.84   wp_nand 0.84
    wn_dm   0      wp_dm   0
    l_mux   0.15
    wn_mx   0.42   wp_mx   0.84   wne_mx 0.42   wpe_mx 0.84
    wn_mr   0.84   wp_mr   1.68   wne_mr 0.84   wpe_mr 1.68
    nroot   2
    l_fine  0.15
    wn_fd   0.84   wp_fd   1.68
    wn_fu   0.42   wp_fu   0.84   l_fu   0.15
    wn_fo   0.84   wp_fo   1.68
    wn_fc   0.42   wp_fc   0.84
    ctl_leaf  4    ctl_mid 2      ctl_root 1
}
