* ginkgo-bridge macro with its controller in co-simulation
.include ../cells/analog.sp
.include controller.sp

* The deck defines the model ginkgo_ctl, a d_cosim of the controller's RTL.
.subckt ginkgo_bridge VINP VINN VREF VCM VDDA VDDD VSS CLK RST_N DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY CAL_DONE CAL_ERR
XCTL CLK RST_N COMP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY CAL_DONE CAL_ERR SAMPLE DRV_ON RST_TOP CMP_EN CMP_CAL
+ H9P H8P H7P H6P SAP SBP M5P M4P M3P L2P L1P L0P DP CC4P CC3P CC2P CC1P CC0P MIDCMP MIDLOP MIDHIP LOWLOP LOWHIP FT4P FT3P FT2P FT1P FT0P
+ H9N H8N H7N H6N SAN SBN M5N M4N M3N L2N L1N L0N DN CC4N CC3N CC2N CC1N CC0N MIDCMN MIDLON MIDHIN LOWLON LOWHIN FT4N FT3N FT2N FT1N FT0N VDDD VSS controller
XANA VINP VINN VREF VCM VDDA VDDD VSS CLK COMP SAMPLE DRV_ON RST_TOP CMP_EN CMP_CAL
+ H9P H8P H7P H6P SAP SBP M5P M4P M3P L2P L1P L0P DP CC4P CC3P CC2P CC1P CC0P MIDCMP MIDLOP MIDHIP LOWLOP LOWHIP FT4P FT3P FT2P FT1P FT0P
+ H9N H8N H7N H6N SAN SBN M5N M4N M3N L2N L1N L0N DN CC4N CC3N CC2N CC1N CC0N MIDCMN MIDLON MIDHIN LOWLON LOWHIN FT4N FT3N FT2N FT1N FT0N analog
.ends ginkgo_bridge
