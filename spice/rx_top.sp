* Jaspra receiver lane, top level
.subckt rx_top inp inn ck0 ck90 ck180 ck270 iref pi_sel0 pi_sel1
+ pi_sel2 pi_sel3 pi_sel4 pi_sel5 pi_sel6 pi_sel7 pi_wt0 pi_wt1 pi_wt2 pi_wt3 pi_wt4 pi_wt5 pi_wt6
+ pi_wt7 pi_wt8 pi_wt9 pi_wt10 pi_wt11 pi_wt12 pi_wt13 pi_wt14 pi_wt15 pi_wt16 pi_wt17 pi_wt18
+ pi_wt19 pi_wt20 pi_wt21 pi_wt22 pi_wt23 pi_wt24 pi_wt25 pi_wt26 pi_wt27 pi_wt28 pi_wt29 pi_wt30
+ pi_wt31 pi_wt32 pi_wt33 pi_wt34 pi_wt35 pi_wt36 pi_wt37 pi_wt38 pi_wt39 pi_wt40 pi_wt41 pi_wt42
+ pi_wt43 pi_wt44 pi_wt45 pi_wt46 pi_wt47 pi_wt48 pi_wt49 pi_wt50 pi_wt51 pi_wt52 pi_wt53 pi_wt54
+ pi_wt55 pi_wt56 pi_wt57 pi_wt58 pi_wt59 pi_wt60 pi_wt61 pi_wt62 pi_wt63 dac_code0 dac_code1
+ dac_code2 dac_code3 dac_code4 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1
+ trim5_2 trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1
+ trim7_2 trim7_3 trim7_4 trim7_5 cal_en pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22
+ dout23 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 cm_ok vdd vss

* supply decoupling
xdecap vdd vss decap

* pads and front end
xesdp inp vdd vss esd
xesdn inn vdd vss esd
xafe inp inn ep en iref pd cal_en cmref nbias vdd vss afe
cwire_ep ep vss 40f
cwire_en en vss 40f

* bias lines to the CTLE and DAC
cwire_nbias nbias vss 50f
cwire_cmref cmref vss 50f

* common-mode window for the logic's wake-up
xcmw ep en pd nbias cm_ok vdd vss cm_window
cwire_cm_ok cm_ok vss 10f

* thresholds
xdac dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 nbias cmref vtp vtn vmid vdd vss dac

* slicers: upper, middle and lower on ck0 and ck180, edges on ck90 and ck270
xs_u0 ep en vtp vtn ck0b q_u0 qb_u0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 vdd vss slicer
xs_m0 ep en vmid vmid ck0b q_m0 qb_m0 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 vdd vss slicer
xs_l0 ep en vtn vtp ck0b q_l0 qb_l0 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 vdd vss slicer
xs_u180 ep en vtp vtn ck180b q_u180 qb_u180 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 vdd vss slicer
xs_m180 ep en vmid vmid ck180b q_m180 qb_m180 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 vdd vss slicer
xs_l180 ep en vtn vtp ck180b q_l180 qb_l180 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 vdd vss slicer
xs_e90 ep en vmid vmid ck90b q_e90 qb_e90 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 vdd vss slicer
xs_e270 ep en vmid vmid ck270b q_e270 qb_e270 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 vdd vss slicer

* bench phase inputs, wire estimate to the four slices
cwire_ck0 ck0 vss 40f
cwire_ck90 ck90 vss 40f
cwire_ck180 ck180 vss 40f
cwire_ck270 ck270 vss 40f

* interpolators at codes c, c+16, c+32, c+48
xpi0 ck0 ck90 ck180 ck270 pi_sel0 pi_sel1
+ pi_wt0 pi_wt1 pi_wt2 pi_wt3 pi_wt4 pi_wt5 pi_wt6 pi_wt7 pi_wt8 pi_wt9 pi_wt10 pi_wt11 pi_wt12 pi_wt13 pi_wt14 pi_wt15
+ pd ckpi0 vdd vss pi_slice
xpi90 ck0 ck90 ck180 ck270 pi_sel2 pi_sel3
+ pi_wt16 pi_wt17 pi_wt18 pi_wt19 pi_wt20 pi_wt21 pi_wt22 pi_wt23 pi_wt24 pi_wt25 pi_wt26 pi_wt27 pi_wt28 pi_wt29 pi_wt30 pi_wt31
+ pd ckpi90 vdd vss pi_slice
xpi180 ck0 ck90 ck180 ck270 pi_sel4 pi_sel5
+ pi_wt32 pi_wt33 pi_wt34 pi_wt35 pi_wt36 pi_wt37 pi_wt38 pi_wt39 pi_wt40 pi_wt41 pi_wt42 pi_wt43 pi_wt44 pi_wt45 pi_wt46 pi_wt47
+ pd ckpi180 vdd vss pi_slice
xpi270 ck0 ck90 ck180 ck270 pi_sel6 pi_sel7
+ pi_wt48 pi_wt49 pi_wt50 pi_wt51 pi_wt52 pi_wt53 pi_wt54 pi_wt55 pi_wt56 pi_wt57 pi_wt58 pi_wt59 pi_wt60 pi_wt61 pi_wt62 pi_wt63
+ pd ckpi270 vdd vss pi_slice

* clock buffers
xcb0 ckpi0 ck0b vdd vss clkbuf
xcb90 ckpi90 ck90b vdd vss clkbuf
xcb180 ckpi180 ck180b vdd vss clkbuf
xcb270 ckpi270 ck270b vdd vss clkbuf
cwire_ck0b ck0b vss 50f
cwire_ck90b ck90b vss 50f
cwire_ck180b ck180b vss 50f
cwire_ck270b ck270b vss 50f

* demultiplexer
xdiv ck0b ck90b ck180b ck270b div2_0 div2b_0 div4_0 div4b_0 div2_90 div2b_90 div4_90 div4b_90
+ div2_180 div2b_180 div4_180 div4b_180 div2_270 div2b_270 div4_270 div4b_270 clk250 vdd vss divider
xdm_u0 q_u0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout2 dout8 dout14 dout20 vdd vss demux
xdm_m0 q_m0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout1 dout7 dout13 dout19 vdd vss demux
xdm_l0 q_l0 div2_0 div2b_0 div4_0 div4b_0 clk250 dout0 dout6 dout12 dout18 vdd vss demux
xdm_u180 q_u180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout5 dout11 dout17 dout23 vdd vss demux
xdm_m180 q_m180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout4 dout10 dout16 dout22 vdd vss demux
xdm_l180 q_l180 div2_180 div2b_180 div4_180 div4b_180 clk250 dout3 dout9 dout15 dout21 vdd vss demux
xdm_e90 q_e90 div2_90 div2b_90 div4_90 div4b_90 clk250 eout0 eout2 eout4 eout6 vdd vss demux
xdm_e270 q_e270 div2_270 div2b_270 div4_270 div4b_270 clk250 eout1 eout3 eout5 eout7 vdd vss demux
cwire_dout0 dout0 vss 10f
cwire_dout1 dout1 vss 10f
cwire_dout2 dout2 vss 10f
cwire_dout3 dout3 vss 10f
cwire_dout4 dout4 vss 10f
cwire_dout5 dout5 vss 10f
cwire_dout6 dout6 vss 10f
cwire_dout7 dout7 vss 10f
cwire_dout8 dout8 vss 10f
cwire_dout9 dout9 vss 10f
cwire_dout10 dout10 vss 10f
cwire_dout11 dout11 vss 10f
cwire_dout12 dout12 vss 10f
cwire_dout13 dout13 vss 10f
cwire_dout14 dout14 vss 10f
cwire_dout15 dout15 vss 10f
cwire_dout16 dout16 vss 10f
cwire_dout17 dout17 vss 10f
cwire_dout18 dout18 vss 10f
cwire_dout19 dout19 vss 10f
cwire_dout20 dout20 vss 10f
cwire_dout21 dout21 vss 10f
cwire_dout22 dout22 vss 10f
cwire_dout23 dout23 vss 10f
cwire_eout0 eout0 vss 10f
cwire_eout1 eout1 vss 10f
cwire_eout2 eout2 vss 10f
cwire_eout3 eout3 vss 10f
cwire_eout4 eout4 vss 10f
cwire_eout5 eout5 vss 10f
cwire_eout6 eout6 vss 10f
cwire_eout7 eout7 vss 10f
.ends rx_top
