* Analog top, both sides

.subckt analog VINP VINN VREF VCM VDDA VDDD VSS CLK COMP SAMPLE DRV_ON RST_TOP CMP_EN CMP_CAL H9P H8P H7P H6P SAP SBP M5P M4P M3P L2P L1P L0P DP CC4P CC3P CC2P CC1P CC0P MIDCMP MIDLOP MIDHIP LOWLOP LOWHIP FT4P FT3P FT2P FT1P FT0P H9N H8N H7N H6N SAN SBN M5N M4N M3N L2N L1N L0N DN CC4N CC3N CC2N CC1N CC0N MIDCMN MIDLON MIDHIN LOWLON LOWHIN FT4N FT3N FT2N FT1N FT0N

* shared lines
XBSMP SAMPLE VSS VSS VDDD VDDD smp sky130_fd_sc_hd__buf_4 $ two bootstrap generators, about 40 fF
XBDRV DRV_ON VSS VSS VDDD VDDD drv sky130_fd_sc_hd__buf_4 $ enables of twelve drivers
* TOP reset, behind a delay gate so that it opens after the MID and LOW resets. Opened
* together, the charge of a MID reset switch reached TOP through C_BU after TOP floated,
* -0.2 mV under the VSS reset and +0.1 mV under the VREF reset, which no offset cancels.
XDRST RST_TOP VSS VSS VDDD VDDD rst_late sky130_fd_sc_hd__dlygate4sd3_1
XBRST rst_late VSS VSS VDDD VDDD rsttop sky130_fd_sc_hd__buf_4 $ two 24 um TOP switches, one buffer so both sides sample together
XBCLK CLK VSS VSS VDDD VDDD clkb sky130_fd_sc_hd__buf_2
XBEN CMP_EN VSS VSS VDDD VDDD en_n sky130_fd_sc_hd__inv_2
XBCAL CMP_CAL VSS VSS VDDD VDDD cal sky130_fd_sc_hd__buf_2

* comparator clock, high only in the low half of an enabled cycle
XGCLK clkb en_n VSS VSS VDDD VDDD cclk sky130_fd_sc_hd__nor2_2 $ cmp_en changes only while CLK is high, so no glitch

* comparator and its output buffer
XCMP TOPP TOPN cclk cal q VDDA VSS comparator
XBQ q VSS VSS VDDD VDDD COMP sky130_fd_sc_hd__buf_2

* DAC
XDAC TOPP MIDP LOWP H9P_PLATE H8P_PLATE H7P_PLATE H6P_PLATE SAP_PLATE SBP_PLATE M5P_PLATE M4P_PLATE M3P_PLATE L2P_PLATE L1P_PLATE L0P_PLATE DP_PLATE C4P_PLATE C3P_PLATE C2P_PLATE C1P_PLATE C0P_PLATE TOPN MIDN LOWN H9N_PLATE H8N_PLATE H7N_PLATE H6N_PLATE SAN_PLATE SBN_PLATE M5N_PLATE M4N_PLATE M3N_PLATE L2N_PLATE L1N_PLATE L0N_PLATE DN_PLATE C4N_PLATE C3N_PLATE C2N_PLATE C1N_PLATE C0N_PLATE VSS cdac

* side P: controller lines through kit buffers
* The C_C lines go through buf_4, so that a unit changes state before the drivers move
* MID at a calibration edge. A unit that changed state while MID was falling had its
* plate kicked to -0.13 V at tt; behind delay gates it did so once the VSS reset of MID
* was slowed.
XBH9P H9P VSS VSS VDDD VDDD b_h9p sky130_fd_sc_hd__buf_2
XBH8P H8P VSS VSS VDDD VDDD b_h8p sky130_fd_sc_hd__buf_2
XBH7P H7P VSS VSS VDDD VDDD b_h7p sky130_fd_sc_hd__buf_2
XBH6P H6P VSS VSS VDDD VDDD b_h6p sky130_fd_sc_hd__buf_2
XBSAP SAP VSS VSS VDDD VDDD b_sap sky130_fd_sc_hd__buf_2
XBSBP SBP VSS VSS VDDD VDDD b_sbp sky130_fd_sc_hd__buf_2
XBM5P M5P VSS VSS VDDD VDDD b_m5p sky130_fd_sc_hd__buf_2
XBM4P M4P VSS VSS VDDD VDDD b_m4p sky130_fd_sc_hd__buf_2
XBM3P M3P VSS VSS VDDD VDDD b_m3p sky130_fd_sc_hd__buf_2
XBL2P L2P VSS VSS VDDD VDDD b_l2p sky130_fd_sc_hd__buf_2
XBL1P L1P VSS VSS VDDD VDDD b_l1p sky130_fd_sc_hd__buf_2
XBL0P L0P VSS VSS VDDD VDDD b_l0p sky130_fd_sc_hd__buf_2
XBDP DP VSS VSS VDDD VDDD b_dp sky130_fd_sc_hd__buf_2
XBCC4P CC4P VSS VSS VDDD VDDD b_cc4p sky130_fd_sc_hd__buf_4
XBCC3P CC3P VSS VSS VDDD VDDD b_cc3p sky130_fd_sc_hd__buf_4
XBCC2P CC2P VSS VSS VDDD VDDD b_cc2p sky130_fd_sc_hd__buf_4
XBCC1P CC1P VSS VSS VDDD VDDD b_cc1p sky130_fd_sc_hd__buf_4
XBCC0P CC0P VSS VSS VDDD VDDD b_cc0p sky130_fd_sc_hd__buf_4
XBMIDCMP MIDCMP VSS VSS VDDD VDDD b_midcmp sky130_fd_sc_hd__buf_2
XBMIDLOP MIDLOP VSS VSS VDDD VDDD b_midlop sky130_fd_sc_hd__buf_2
XBMIDHIP MIDHIP VSS VSS VDDD VDDD b_midhip sky130_fd_sc_hd__buf_2
XBLOWLOP LOWLOP VSS VSS VDDD VDDD b_lowlop sky130_fd_sc_hd__buf_2
XBLOWHIP LOWHIP VSS VSS VDDD VDDD b_lowhip sky130_fd_sc_hd__buf_2
XBFT4P FT4P VSS VSS VDDD VDDD b_ft4p sky130_fd_sc_hd__buf_2
XBFT3P FT3P VSS VSS VDDD VDDD b_ft3p sky130_fd_sc_hd__buf_2
XBFT2P FT2P VSS VSS VDDD VDDD b_ft2p sky130_fd_sc_hd__buf_2
XBFT1P FT1P VSS VSS VDDD VDDD b_ft1p sky130_fd_sc_hd__buf_2
XBFT0P FT0P VSS VSS VDDD VDDD b_ft0p sky130_fd_sc_hd__buf_2

* side P: bottom-plate drivers, tri-stated on H and C_S while sampling
XDH9P b_h9p drv H9P_PLATE VREF VDDA VSS driver size=8
XDH8P b_h8p drv H8P_PLATE VREF VDDA VSS driver size=4
XDH7P b_h7p drv H7P_PLATE VREF VDDA VSS driver size=2
XDH6P b_h6p drv H6P_PLATE VREF VDDA VSS driver size=1
XDSAP b_sap drv SAP_PLATE VREF VDDA VSS driver size=0.5
XDSBP b_sbp drv SBP_PLATE VREF VDDA VSS driver size=0.5
XDM5P b_m5p VDDA M5P_PLATE VREF VDDA VSS driver size=4
XDM4P b_m4p VDDA M4P_PLATE VREF VDDA VSS driver size=2
XDM3P b_m3p VDDA M3P_PLATE VREF VDDA VSS driver size=1
XDL2P b_l2p VDDA L2P_PLATE VREF VDDA VSS driver size=4
XDL1P b_l1p VDDA L1P_PLATE VREF VDDA VSS driver size=2
XDL0P b_l0p VDDA L0P_PLATE VREF VDDA VSS driver size=1
XDDP b_dp VDDA DP_PLATE VREF VDDA VSS driver size=1

* side P: C_C switches, each the unit switch repeated once for each 3 fF unit of its bit
XS4P b_cc4p C4P_PLATE MIDP VDDA VSS ccswitch units=16
XS3P b_cc3p C3P_PLATE MIDP VDDA VSS ccswitch units=8
XS2P b_cc2p C2P_PLATE MIDP VDDA VSS ccswitch units=4
XS1P b_cc1p C1P_PLATE MIDP VDDA VSS ccswitch units=2
XS0P b_cc0p C0P_PLATE MIDP VDDA VSS ccswitch units=1

* side P: fine offset trim on TOP, at code 0 outside calibration
XFTP TOPP b_ft4p b_ft3p b_ft2p b_ft1p b_ft0p rsttop VREF VDDA VSS finetrim

* side P: resets and sampling switch
XRP TOPP MIDP LOWP rsttop b_midcmp b_midlop b_midhip b_lowlop b_lowhip VCM VREF VDDA VSS topreset
XBSP VINP smp H9P_PLATE H8P_PLATE H7P_PLATE H6P_PLATE SAP_PLATE SBP_PLATE VDDA VSS bootstrap

* side N: controller lines through kit buffers
XBH9N H9N VSS VSS VDDD VDDD b_h9n sky130_fd_sc_hd__buf_2
XBH8N H8N VSS VSS VDDD VDDD b_h8n sky130_fd_sc_hd__buf_2
XBH7N H7N VSS VSS VDDD VDDD b_h7n sky130_fd_sc_hd__buf_2
XBH6N H6N VSS VSS VDDD VDDD b_h6n sky130_fd_sc_hd__buf_2
XBSAN SAN VSS VSS VDDD VDDD b_san sky130_fd_sc_hd__buf_2
XBSBN SBN VSS VSS VDDD VDDD b_sbn sky130_fd_sc_hd__buf_2
XBM5N M5N VSS VSS VDDD VDDD b_m5n sky130_fd_sc_hd__buf_2
XBM4N M4N VSS VSS VDDD VDDD b_m4n sky130_fd_sc_hd__buf_2
XBM3N M3N VSS VSS VDDD VDDD b_m3n sky130_fd_sc_hd__buf_2
XBL2N L2N VSS VSS VDDD VDDD b_l2n sky130_fd_sc_hd__buf_2
XBL1N L1N VSS VSS VDDD VDDD b_l1n sky130_fd_sc_hd__buf_2
XBL0N L0N VSS VSS VDDD VDDD b_l0n sky130_fd_sc_hd__buf_2
XBDN DN VSS VSS VDDD VDDD b_dn sky130_fd_sc_hd__buf_2
XBCC4N CC4N VSS VSS VDDD VDDD b_cc4n sky130_fd_sc_hd__buf_4
XBCC3N CC3N VSS VSS VDDD VDDD b_cc3n sky130_fd_sc_hd__buf_4
XBCC2N CC2N VSS VSS VDDD VDDD b_cc2n sky130_fd_sc_hd__buf_4
XBCC1N CC1N VSS VSS VDDD VDDD b_cc1n sky130_fd_sc_hd__buf_4
XBCC0N CC0N VSS VSS VDDD VDDD b_cc0n sky130_fd_sc_hd__buf_4
XBMIDCMN MIDCMN VSS VSS VDDD VDDD b_midcmn sky130_fd_sc_hd__buf_2
XBMIDLON MIDLON VSS VSS VDDD VDDD b_midlon sky130_fd_sc_hd__buf_2
XBMIDHIN MIDHIN VSS VSS VDDD VDDD b_midhin sky130_fd_sc_hd__buf_2
XBLOWLON LOWLON VSS VSS VDDD VDDD b_lowlon sky130_fd_sc_hd__buf_2
XBLOWHIN LOWHIN VSS VSS VDDD VDDD b_lowhin sky130_fd_sc_hd__buf_2
XBFT4N FT4N VSS VSS VDDD VDDD b_ft4n sky130_fd_sc_hd__buf_2
XBFT3N FT3N VSS VSS VDDD VDDD b_ft3n sky130_fd_sc_hd__buf_2
XBFT2N FT2N VSS VSS VDDD VDDD b_ft2n sky130_fd_sc_hd__buf_2
XBFT1N FT1N VSS VSS VDDD VDDD b_ft1n sky130_fd_sc_hd__buf_2
XBFT0N FT0N VSS VSS VDDD VDDD b_ft0n sky130_fd_sc_hd__buf_2

* side N: bottom-plate drivers, tri-stated on H and C_S while sampling
XDH9N b_h9n drv H9N_PLATE VREF VDDA VSS driver size=8
XDH8N b_h8n drv H8N_PLATE VREF VDDA VSS driver size=4
XDH7N b_h7n drv H7N_PLATE VREF VDDA VSS driver size=2
XDH6N b_h6n drv H6N_PLATE VREF VDDA VSS driver size=1
XDSAN b_san drv SAN_PLATE VREF VDDA VSS driver size=0.5
XDSBN b_sbn drv SBN_PLATE VREF VDDA VSS driver size=0.5
XDM5N b_m5n VDDA M5N_PLATE VREF VDDA VSS driver size=4
XDM4N b_m4n VDDA M4N_PLATE VREF VDDA VSS driver size=2
XDM3N b_m3n VDDA M3N_PLATE VREF VDDA VSS driver size=1
XDL2N b_l2n VDDA L2N_PLATE VREF VDDA VSS driver size=4
XDL1N b_l1n VDDA L1N_PLATE VREF VDDA VSS driver size=2
XDL0N b_l0n VDDA L0N_PLATE VREF VDDA VSS driver size=1
XDDN b_dn VDDA DN_PLATE VREF VDDA VSS driver size=1

* side N: C_C switches, each the unit switch repeated once for each 3 fF unit of its bit
XS4N b_cc4n C4N_PLATE MIDN VDDA VSS ccswitch units=16
XS3N b_cc3n C3N_PLATE MIDN VDDA VSS ccswitch units=8
XS2N b_cc2n C2N_PLATE MIDN VDDA VSS ccswitch units=4
XS1N b_cc1n C1N_PLATE MIDN VDDA VSS ccswitch units=2
XS0N b_cc0n C0N_PLATE MIDN VDDA VSS ccswitch units=1

* side N: fine offset trim on TOP, at code 0 outside calibration
XFTN TOPN b_ft4n b_ft3n b_ft2n b_ft1n b_ft0n rsttop VREF VDDA VSS finetrim

* side N: resets and sampling switch
XRN TOPN MIDN LOWN rsttop b_midcmn b_midlon b_midhin b_lowlon b_lowhin VCM VREF VDDA VSS topreset
XBSN VINN smp H9N_PLATE H8N_PLATE H7N_PLATE H6N_PLATE SAN_PLATE SBN_PLATE VDDA VSS bootstrap

.ends analog
