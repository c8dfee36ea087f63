.subckt brasense_column VDDWL VPP VDDSA VDDTC VDDIO VSS VBLP_T VBLP_C NBIAS PRE PRST EQ WLE DWLE SE CSL WE DIN DOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 DSEL_T DSEL_C TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ARRAY
XC0 BL WL0 VSS cell
XC1 BL WL1 VSS cell
XC2 BL WL2 VSS cell
XC3 BL WL3 VSS cell
XC4 BL WL4 VSS cell
XC5 BL WL5 VSS cell
XC6 BL WL6 VSS cell
XC7 BL WL7 VSS cell
XC8 BLB WL8 VSS cell
XC9 BLB WL9 VSS cell
XC10 BLB WL10 VSS cell
XC11 BLB WL11 VSS cell
XC12 BLB WL12 VSS cell
XC13 BLB WL13 VSS cell
XC14 BLB WL14 VSS cell
XC15 BLB WL15 VSS cell
XDT BL DWL_T VSS dummy_cell
XDC BLB DWL_C VSS dummy_cell

* WORDLINE DRIVERS
XW0 ROW0 WLE WL0 VDDWL VPP VSS wl_driver
XW1 ROW1 WLE WL1 VDDWL VPP VSS wl_driver
XW2 ROW2 WLE WL2 VDDWL VPP VSS wl_driver
XW3 ROW3 WLE WL3 VDDWL VPP VSS wl_driver
XW4 ROW4 WLE WL4 VDDWL VPP VSS wl_driver
XW5 ROW5 WLE WL5 VDDWL VPP VSS wl_driver
XW6 ROW6 WLE WL6 VDDWL VPP VSS wl_driver
XW7 ROW7 WLE WL7 VDDWL VPP VSS wl_driver
XW8 ROW8 WLE WL8 VDDWL VPP VSS wl_driver
XW9 ROW9 WLE WL9 VDDWL VPP VSS wl_driver
XW10 ROW10 WLE WL10 VDDWL VPP VSS wl_driver
XW11 ROW11 WLE WL11 VDDWL VPP VSS wl_driver
XW12 ROW12 WLE WL12 VDDWL VPP VSS wl_driver
XW13 ROW13 WLE WL13 VDDWL VPP VSS wl_driver
XW14 ROW14 WLE WL14 VDDWL VPP VSS wl_driver
XW15 ROW15 WLE WL15 VDDWL VPP VSS wl_driver
XWDT DSEL_T DWLE DWL_T VDDWL VPP VSS wl_driver
XWDC DSEL_C DWLE DWL_C VDDWL VPP VSS wl_driver

* SENSE CORE AND TIMING
XCORE BL BLB PRE PRST EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDSA VSS sense_core
XCHAIN SE SE2 RSTB NBIAS VDDTC VSS delay_chain

* COLUMN IO
XIO BL BLB CSL WE DIN DOUT PRE VDDIO VSS col_io

* WIRE LOADS
* Bitline wire over 8 cell pitches and the core, about 50 um of metal 2 at 0.2 fF/um.
CWBL BL VSS 10f
CWBLB BLB VSS 10f
* Wordline wire across one column pitch.
CWWL0 WL0 VSS 1f
CWWL1 WL1 VSS 1f
CWWL2 WL2 VSS 1f
CWWL3 WL3 VSS 1f
CWWL4 WL4 VSS 1f
CWWL5 WL5 VSS 1f
CWWL6 WL6 VSS 1f
CWWL7 WL7 VSS 1f
CWWL8 WL8 VSS 1f
CWWL9 WL9 VSS 1f
CWWL10 WL10 VSS 1f
CWWL11 WL11 VSS 1f
CWWL12 WL12 VSS 1f
CWWL13 WL13 VSS 1f
CWWL14 WL14 VSS 1f
CWWL15 WL15 VSS 1f
CWDT DWL_T VSS 1f
CWDC DWL_C VSS 1f
.ends brasense_column
