# Signed-off primitive cells

# Each entry is a generator, a cell name and its parameters. Widths are per
# finger, so a device's total width is nf times w. A ringed stage has the sizes
# of the plain stage whose name ends the same way. The ringed block comes from
# cells/ringed_block.tcl rather than the package, and takes no parameters.
set primitives {
    mos      olitrip_nmos_min     {device nfet_g5v0d10v5 w 0.42 l 0.5 nf 1}
    mos      olitrip_nmos_w5_l1   {device nfet_g5v0d10v5 w 1.25 l 1 nf 4}
    mos      olitrip_pmos_w12     {device pfet_g5v0d10v5 w 2 l 0.5 nf 6}
    mos      olitrip_pmos_l4      {device pfet_g5v0d10v5 w 2.5 l 4 nf 2}
    mos      olitrip_nmos_core    {device nfet_01v8 w 0.42 l 0.15 nf 3}
    mos      olitrip_pmos_core    {device pfet_01v8 w 1 l 0.15 nf 2}
    resarray olitrip_res_xhigh_eight {device res_xhigh_po_0p35 unit 2 segments {4 4 4 4 4 4 4 4}
                                      taps {A 0 M 4 B end} bypass {2 5}}
    resarray olitrip_res_high_0p69   {device res_high_po_0p69 unit 1 segments {5 5 5 5}
                                      taps {A 0 B end} dummy_units 2}
    resarray olitrip_res_coarse_fine {device res_xhigh_po_0p35 unit 1 segments {16 2 2 2 2}
                                      taps {A 0 C 1 B end}}
    resarray olitrip_res_high_notch  {device res_high_po_0p69 unit 2.675 segments {3 6 4}
                                      taps {T1 0 B end X_1 1} bypass 2}
    resarray olitrip_res_xhigh_notch {device res_xhigh_po_0p35 unit 2 segments {1 4 2}
                                      taps {A 0 B end}}
    ringed_device olitrip_ring_pplus_min {ring {kind pplus box {0 0 0.27 1} width 0.17 pitch 0.36}
                                          device {device nfet_g5v0d10v5 w 0.42 l 0.5 nf 1}}
    ringed_device olitrip_ring_pplus_odd {ring {kind pplus box {0.005 0 3.6 1.235} width 0.295 pitch 0.735}
                                          device {device nfet_g5v0d10v5 w 1 l 0.5 nf 2}}
    ringed_device olitrip_ring_pplus_wide {ring {kind pplus box {-5 -3 15 12} width 1 pitch 1}
                                           device {device nfet_g5v0d10v5 w 7 l 2 nf 6}}
    ringed_device olitrip_ring_nwell_min {ring {kind nwell box {0 0 1 0.27} width 0.17 pitch 0.36}
                                          device {device pfet_g5v0d10v5 w 0.42 l 0.5 nf 1}}
    ringed_device olitrip_ring_nwell_vccd {ring {kind nwell box {0 0 4 4} width 0.29 pitch 0.5 net VCCD}
                                           device {device pfet_g5v0d10v5 w 1 l 0.5 nf 2}}
    ringed_device olitrip_ring_nwell_wide {ring {kind nwell box {0 0 20 8} width 0.8 pitch 1}
                                           device {device pfet_g5v0d10v5 w 4 l 1.5 nf 8}}
    stack    olitrip_stack_nmos_min   {device nfet_g5v0d10v5 w1 0.42 l1 0.5 nf 1 gates separate}
    stack    olitrip_stack_nmos_long  {device nfet_g5v0d10v5 w1 1 l1 4 nf 2 gates tied}
    stack    olitrip_stack_pmos_four  {device pfet_g5v0d10v5 w1 2 l1 0.5 w2 1 l2 1 nf 4
                                      gates separate}
    stack    olitrip_stack_nmos_three {device nfet_g5v0d10v5 w1 0.6 l1 0.8 w2 1.5 l2 0.6 nf 3
                                      gates separate}
    mimcap   olitrip_mim_min          {w 2 l 2}
    mimcap   olitrip_mim_1p           {w 22.2 l 22.2}
    mimcap   olitrip_mim_30x5         {w 30 l 5}
    inverter olitrip_inv_balanced     {wn 1 wp 3}
    inverter olitrip_inv_skew_high    {wn 0.42 ln 2 wp 4 nfp 2}
    inverter olitrip_inv_strong       {wn 2 nfn 4 wp 6 nfp 4}
    schmitt  olitrip_schmitt_small    {wn 0.42 wp 0.84 wn_fb 0.42 wp_fb 0.42}
    schmitt  olitrip_schmitt_wide     {wn 1 wp 2 wn_fb 1 nfn_fb 2 wp_fb 2 nfp_fb 2}
    schmitt  olitrip_schmitt_narrow   {wn 1 wp 2 wn_fb 0.42 ln_fb 1 wp_fb 0.42 lp_fb 1}
    inverter olitrip_inv_ringed_balanced  {wn 1 wp 3 rings {nmos pmos}}
    inverter olitrip_inv_ringed_skew_high {wn 0.42 ln 2 wp 4 nfp 2 rings {nmos pmos}}
    inverter olitrip_inv_ringed_strong    {wn 2 nfn 4 wp 6 nfp 4 rings {nmos pmos}}
    schmitt  olitrip_schmitt_ringed_small  {wn 0.42 wp 0.84 wn_fb 0.42 wp_fb 0.42 rings {nmos pmos}}
    schmitt  olitrip_schmitt_ringed_wide   {wn 1 wp 2 wn_fb 1 nfn_fb 2 wp_fb 2 nfp_fb 2
                                            rings {nmos pmos}}
    schmitt  olitrip_schmitt_ringed_narrow {wn 1 wp 2 wn_fb 0.42 ln_fb 1 wp_fb 0.42 lp_fb 1
                                            rings {nmos pmos}}
    ringed_block olitrip_ringed_block {}
}
