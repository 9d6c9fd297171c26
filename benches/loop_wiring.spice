* hoisink wiring with the loop broken

* same blocks and wire loads as cells/hoisink.spice, with FB and DRIVE each split in two
.subckt hoisink_loop VHI VLO VDD VSS VREF EN FB_DIV FB_OTA DRIVE_STAGE DRIVE_SINK NBIAS READY
Xbias VDD VSS EN NBIAS en_int enb_int READY hoisink_bias
Xota VDD VSS FB_OTA VREF out NBIAS enb_int VHI hoisink_ota
Xstage VLO out DRIVE_STAGE VSS en_int enb_int g2 hoisink_stage
Xsink VLO DRIVE_SINK VSS hoisink_sink
Xdivider VHI VLO FB_DIV fba VSS READY en_int hoisink_divider
Xassist g2 fba VREF VDD VSS NBIAS READY en_int VLO hoisink_assist
Xdecap VLO VSS hoisink_decap
Cw_out out VSS 30f
Cw_fb FB_OTA VSS 20f
Cw_fba fba VSS 20f
Cw_g2 g2 VSS 30f
Cw_nbias NBIAS VSS 50f
Cw_en en_int VSS 40f
Cw_enb enb_int VSS 40f
Cw_ready READY VSS 30f
Cw_drive DRIVE_SINK VSS 100f
.ends hoisink_loop
