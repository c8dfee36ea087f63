.subckt sense_core BL BLB PRE PRST EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* BLOCKS
XPREQ BL BLB SP PRE EQ VBLP_T VBLP_C VDD VSS preq
XLATCH BL BLB SN VSS sa_latch
XRESTORE BL BLB SP RSTB VDD sa_restore
XDRIVE SN NBIAS SE SE2 PRE VDD VSS sa_drive
XTRIM BL BLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRST VDD VSS trim_array

.ends sense_core
