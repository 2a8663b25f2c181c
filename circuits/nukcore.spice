* ----------------------------------------------------------------------------
* nukcore.spice   top level connecting the analog leaves
* ----------------------------------------------------------------------------

.subckt nukcore vdd vss ref_clk pd fast_start en cp_en force_up force_dn icp4 icp3 icp2 icp1 icp0
+ band3 band2 band1 band0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 m2 m1 m0 clk_out fb refb early pfd_early

* ---- control drivers ----------------------------------------------------------
* Every control bit from the logic reaches its block through a kit buffer.
Xdrv_pd         vss vdd pd         pd_d         BUFx2_ASAP7_75t_R
Xdrv_fast_start vss vdd fast_start fast_start_d BUFx2_ASAP7_75t_R
Xdrv_en         vss vdd en         en_d         BUFx2_ASAP7_75t_R
Xdrv_cp_en      vss vdd cp_en      cp_en_d      BUFx2_ASAP7_75t_R
Xdrv_force_up   vss vdd force_up   force_up_d   BUFx2_ASAP7_75t_R
Xdrv_force_dn   vss vdd force_dn   force_dn_d   BUFx2_ASAP7_75t_R
Xdrv_icp4       vss vdd icp4       icp4_d       BUFx2_ASAP7_75t_R
Xdrv_icp3       vss vdd icp3       icp3_d       BUFx2_ASAP7_75t_R
Xdrv_icp2       vss vdd icp2       icp2_d       BUFx2_ASAP7_75t_R
Xdrv_icp1       vss vdd icp1       icp1_d       BUFx2_ASAP7_75t_R
Xdrv_icp0       vss vdd icp0       icp0_d       BUFx2_ASAP7_75t_R
Xdrv_band3      vss vdd band3      band3_d      BUFx2_ASAP7_75t_R
Xdrv_band2      vss vdd band2      band2_d      BUFx2_ASAP7_75t_R
Xdrv_band1      vss vdd band1      band1_d      BUFx2_ASAP7_75t_R
Xdrv_band0      vss vdd band0      band0_d      BUFx2_ASAP7_75t_R
Xdrv_code10     vss vdd code10     code10_d     BUFx2_ASAP7_75t_R
Xdrv_code9      vss vdd code9      code9_d      BUFx2_ASAP7_75t_R
Xdrv_code8      vss vdd code8      code8_d      BUFx2_ASAP7_75t_R
Xdrv_code7      vss vdd code7      code7_d      BUFx2_ASAP7_75t_R
Xdrv_code6      vss vdd code6      code6_d      BUFx2_ASAP7_75t_R
Xdrv_code5      vss vdd code5      code5_d      BUFx2_ASAP7_75t_R
Xdrv_code4      vss vdd code4      code4_d      BUFx2_ASAP7_75t_R
Xdrv_code3      vss vdd code3      code3_d      BUFx2_ASAP7_75t_R
Xdrv_code2      vss vdd code2      code2_d      BUFx2_ASAP7_75t_R
Xdrv_code1      vss vdd code1      code1_d      BUFx2_ASAP7_75t_R
Xdrv_code0      vss vdd code0      code0_d      BUFx2_ASAP7_75t_R
Xdrv_fine7      vss vdd fine7      fine7_d      BUFx2_ASAP7_75t_R
Xdrv_fine6      vss vdd fine6      fine6_d      BUFx2_ASAP7_75t_R
Xdrv_fine5      vss vdd fine5      fine5_d      BUFx2_ASAP7_75t_R
Xdrv_fine4      vss vdd fine4      fine4_d      BUFx2_ASAP7_75t_R
Xdrv_fine3      vss vdd fine3      fine3_d      BUFx2_ASAP7_75t_R
Xdrv_fine2      vss vdd fine2      fine2_d      BUFx2_ASAP7_75t_R
Xdrv_fine1      vss vdd fine1      fine1_d      BUFx2_ASAP7_75t_R
Xdrv_fine0      vss vdd fine0      fine0_d      BUFx2_ASAP7_75t_R
Xdrv_m2         vss vdd m2         m2_d         BUFx2_ASAP7_75t_R
Xdrv_m1         vss vdd m1         m1_d         BUFx2_ASAP7_75t_R
Xdrv_m0         vss vdd m0         m0_d         BUFx2_ASAP7_75t_R

* ---- reference distribution --------------------------------------------------
Xrefbuf     vss vdd ref_clk refb BUFx4_ASAP7_75t_R

* ---- bias ----------------------------------------------------------------------
Xbias       vdd vss pd_d fast_start_d nbias pbias nring vbp bias

* ---- proportional path ---------------------------------------------------------
Xpfd        vdd vss refb fb up upb dn dnb pfd
Xcp         vdd vss up upb dn dnb force_up_d force_dn_d cp_en_d icp4_d icp3_d icp2_d icp1_d icp0_d
+ nbias pbias vbp vprop cp

* ---- integral path detector ---------------------------------------------------
Xbbpd       vdd vss refb fb dn early pfd_early bbpd
Xidac       vdd vss nring code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d idac idac

* ---- oscillator and output ----------------------------------------------------
Xring       vdd vss pd_d nring band3_d band2_d band1_d band0_d idac vprop osc ring
Xoutbuf     vdd vss en_d osc clk_out outbuf

* ---- feedback divider ----------------------------------------------------------
Xdiv2       vdd vss osc div2_q div2_qb div2
Xdivcnt     vdd vss div2_q m2_d m1_d m0_d fb divcnt

* ---- wire loads between blocks ------------------------------------------------
Cw_refb         refb         vss {1f*wscale}
Cw_nbias        nbias        vss {1f*wscale}
Cw_pbias        pbias        vss {1f*wscale}
Cw_nring        nring        vss {1f*wscale}
Cw_vbp          vbp          vss {1f*wscale}
Cw_up           up           vss {1f*wscale}
Cw_upb          upb          vss {1f*wscale}
Cw_dn           dn           vss {1f*wscale}
Cw_dnb          dnb          vss {1f*wscale}
Cw_vprop        vprop        vss {1f*wscale}
Cw_early        early        vss {1f*wscale}
Cw_pfd_early    pfd_early    vss {1f*wscale}
Cw_idac         idac         vss {1f*wscale}
Cw_osc          osc          vss {1f*wscale}
Cw_clk_out      clk_out      vss {1f*wscale}
Cw_div2_q       div2_q       vss {1f*wscale}
Cw_div2_qb      div2_qb      vss {1f*wscale}
Cw_fb           fb           vss {1f*wscale}
Cw_pd_d         pd_d         vss {1f*wscale}
Cw_fast_start_d fast_start_d vss {1f*wscale}
Cw_en_d         en_d         vss {1f*wscale}
Cw_cp_en_d      cp_en_d      vss {1f*wscale}
Cw_force_up_d   force_up_d   vss {1f*wscale}
Cw_force_dn_d   force_dn_d   vss {1f*wscale}
Cw_icp4_d       icp4_d       vss {1f*wscale}
Cw_icp3_d       icp3_d       vss {1f*wscale}
Cw_icp2_d       icp2_d       vss {1f*wscale}
Cw_icp1_d       icp1_d       vss {1f*wscale}
Cw_icp0_d       icp0_d       vss {1f*wscale}
Cw_band3_d      band3_d      vss {1f*wscale}
Cw_band2_d      band2_d      vss {1f*wscale}
Cw_band1_d      band1_d      vss {1f*wscale}
Cw_band0_d      band0_d      vss {1f*wscale}
Cw_code10_d     code10_d     vss {1f*wscale}
Cw_code9_d      code9_d      vss {1f*wscale}
Cw_code8_d      code8_d      vss {1f*wscale}
Cw_code7_d      code7_d      vss {1f*wscale}
Cw_code6_d      code6_d      vss {1f*wscale}
Cw_code5_d      code5_d      vss {1f*wscale}
Cw_code4_d      code4_d      vss {1f*wscale}
Cw_code3_d      code3_d      vss {1f*wscale}
Cw_code2_d      code2_d      vss {1f*wscale}
Cw_code1_d      code1_d      vss {1f*wscale}
Cw_code0_d      code0_d      vss {1f*wscale}
Cw_fine7_d      fine7_d      vss {1f*wscale}
Cw_fine6_d      fine6_d      vss {1f*wscale}
Cw_fine5_d      fine5_d      vss {1f*wscale}
Cw_fine4_d      fine4_d      vss {1f*wscale}
Cw_fine3_d      fine3_d      vss {1f*wscale}
Cw_fine2_d      fine2_d      vss {1f*wscale}
Cw_fine1_d      fine1_d      vss {1f*wscale}
Cw_fine0_d      fine0_d      vss {1f*wscale}
Cw_m2_d         m2_d         vss {1f*wscale}
Cw_m1_d         m1_d         vss {1f*wscale}
Cw_m0_d         m0_d         vss {1f*wscale}

.ends nukcore
