* tx: the transmit path of one DQ lane, a level above the leaf blocks (not a cell).
*
* Function: four quarter-rate 4:1 serialisers (MSB main, LSB main, MSB post, LSB post) turn the
* sixteen 2 GBd streams of the logic's 8:4 stage into four 8 GBd CMOS streams; each feeds a
* single-to-differential converter and a pre-driver whose low level the 4-bit thermometer level
* code sets; the four differential pairs switch the one-slice PMOS current-mode driver, whose
* de-emphasis code d0..d6 steers tail current from the main to the post tap.
*
* Ports (direction, domain, swing):
*   dm0..dm3  in  vdd_ser  CMOS 2 GBd  MSB main streams, d0..d3 of its mux4
*   dl0..dl3  in  vdd_ser  CMOS 2 GBd  LSB main streams
*   pm0..pm3  in  vdd_ser  CMOS 2 GBd  MSB post streams: the logic's inverted copy one UI late
*   pl0..pl3  in  vdd_ser  CMOS 2 GBd  LSB post streams
*   ck0 ck90 ck180 ck270  in  vdd_ser  CMOS 2 GHz  quarter-rate phases, 125 ps apart
*   lm0..lm3  in  vdd_drv  static  level code of the two MSB pre-drivers (thermometer)
*   ll0..ll3  in  vdd_drv  static  level code of the two LSB pre-drivers (thermometer)
*   d0..d6    in  vdd_drv  static  de-emphasis code (thermometer)
*   iref      in  -        DC      reference current from outside the IP (into the driver)
*   pad       out -        0..~0.3 V  the DQ pad, current-mode into the line and 50 ohm to VSS
*   vdd_ser vdd_drv vss    supplies: serialiser, driver (s2d, pre-drivers, driver), ground
*
* Strength: the MSB path is twice the LSB path, by two s2d and two pre-drivers in parallel on
* each MSB rail (the driver's MSB legs are twice its LSB legs and load them twice as much).
* Wire loads: every net between blocks, and the pad's net, is a local net and carries wire_local
* (the static code nets carry none: they do not move).

.subckt tx dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270 lm0 lm1
+ lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref pad vdd_ser vdd_drv vss
* serialisers, quarter rate
Xmux_mm dm0 dm1 dm2 dm3 ck0 ck90 ck180 ck270 sm vdd_ser vss mux4
Xmux_lm dl0 dl1 dl2 dl3 ck0 ck90 ck180 ck270 sl vdd_ser vss mux4
Xmux_mp pm0 pm1 pm2 pm3 ck0 ck90 ck180 ck270 tm vdd_ser vss mux4
Xmux_lp pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270 tl vdd_ser vss mux4
* single-to-differential, MSB twice the LSB (two in parallel)
Xs2d_mm_a sm sm_p sm_n vdd_drv vss s2d
Xs2d_mm_b sm sm_p sm_n vdd_drv vss s2d
Xs2d_lm   sl sl_p sl_n vdd_drv vss s2d
Xs2d_mp_a tm tm_p tm_n vdd_drv vss s2d
Xs2d_mp_b tm tm_p tm_n vdd_drv vss s2d
Xs2d_lp   tl tl_p tl_n vdd_drv vss s2d
* pre-drivers, MSB twice the LSB (two in parallel); level codes per rail
Xpre_mm_a sm_p sm_n lm0 lm1 lm2 lm3 gmm_p gmm_n vdd_drv vss predrv
Xpre_mm_b sm_p sm_n lm0 lm1 lm2 lm3 gmm_p gmm_n vdd_drv vss predrv
Xpre_lm   sl_p sl_n ll0 ll1 ll2 ll3 glm_p glm_n vdd_drv vss predrv
Xpre_mp_a tm_p tm_n lm0 lm1 lm2 lm3 gmp_p gmp_n vdd_drv vss predrv
Xpre_mp_b tm_p tm_n lm0 lm1 lm2 lm3 gmp_p gmp_n vdd_drv vss predrv
Xpre_lp   tl_p tl_n ll0 ll1 ll2 ll3 glp_p glp_n vdd_drv vss predrv
* one-slice PMOS current-mode driver with main and post taps
Xdrv gmm_p gmm_n glm_p glm_n gmp_p gmp_n glp_p glp_n d0 d1 d2 d3 d4 d5 d6 iref pad vdd_drv vss drv
* wire loads of the nets between blocks
Cw_sm sm vss {wire_local*cap_scale}
Cw_sl sl vss {wire_local*cap_scale}
Cw_tm tm vss {wire_local*cap_scale}
Cw_tl tl vss {wire_local*cap_scale}
Cw_sm_p sm_p vss {wire_local*cap_scale}
Cw_sm_n sm_n vss {wire_local*cap_scale}
Cw_sl_p sl_p vss {wire_local*cap_scale}
Cw_sl_n sl_n vss {wire_local*cap_scale}
Cw_tm_p tm_p vss {wire_local*cap_scale}
Cw_tm_n tm_n vss {wire_local*cap_scale}
Cw_tl_p tl_p vss {wire_local*cap_scale}
Cw_tl_n tl_n vss {wire_local*cap_scale}
Cw_gmm_p gmm_p vss {wire_local*cap_scale}
Cw_gmm_n gmm_n vss {wire_local*cap_scale}
Cw_glm_p glm_p vss {wire_local*cap_scale}
Cw_glm_n glm_n vss {wire_local*cap_scale}
Cw_gmp_p gmp_p vss {wire_local*cap_scale}
Cw_gmp_n gmp_n vss {wire_local*cap_scale}
Cw_glp_p glp_p vss {wire_local*cap_scale}
Cw_glp_n glp_n vss {wire_local*cap_scale}
Cw_pad pad vss {wire_local*cap_scale}
.ends tx
