* figures_kit_parm_conflict: the two nmos models give different oxide thicknesses
.model sg13g2_lv_nmos_psp psp103va
+ toxo          =  '2.5e-09*sg13g2_lv_nmos_toxo'                                             epsroxo       =  3.9
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  '2e-11*sg13g2_lv_nmos_cjorsti'                                            cjorgat       =  '3e-11*sg13g2_lv_nmos_cjorgat'
.model sg13g2_lv_nmos_psp_rf psp103va
+ toxo          =  '2.6e-09*sg13g2_lv_nmos_toxo'                                             epsroxo       =  3.9
.model sg13g2_lv_pmos_psp psp103va
+ toxo          =  '2e-09*sg13g2_lv_pmos_toxo'                                               epsroxo       =  3.9
+ cjorbot       =  '0.0008*sg13g2_lv_pmos_cjorbot'
+ cjorsti       =  '3e-11*sg13g2_lv_pmos_cjorsti'
