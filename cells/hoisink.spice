* hoisink top level

.subckt hoisink VHI VLO VDD VSS VREF EN

* blocks
Xbias VDD VSS EN nbias en_int enb_int ready hoisink_bias
Xota VDD VSS fb VREF out nbias enb_int VHI hoisink_ota
Xstage VLO out drive VSS en_int enb_int g2 hoisink_stage
Xsink VLO drive VSS hoisink_sink
Xdivider VHI VLO fb fba VSS ready en_int hoisink_divider
Xassist g2 fba VREF VDD VSS nbias ready en_int VLO hoisink_assist
Xdecap VLO VSS hoisink_decap

* estimated wire loads between the blocks, until the top level is drawn
Cw_out out VSS 30f
Cw_fb fb VSS 20f
Cw_fba fba VSS 20f
Cw_g2 g2 VSS 30f
Cw_nbias nbias VSS 50f
Cw_en en_int VSS 40f
Cw_enb enb_int VSS 40f
Cw_ready ready VSS 30f
Cw_drive drive VSS 100f

.ends hoisink
