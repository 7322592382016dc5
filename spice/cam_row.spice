.include cam_cell.spice
.include ml_sense.spice

.subckt cam_row WL RWL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 SEARCH BIAS VMISS MATCH MATCHB ML SML VDDSA VDD VSS

* bit 0 sits next to the sense amplifier
Xbit0 WL BL0 BLB0 SL0 SLB0 ML SML RWL RBL0 VDD VSS cam_cell
Xbit1 WL BL1 BLB1 SL1 SLB1 ML SML RWL RBL1 VDD VSS cam_cell
Xbit2 WL BL2 BLB2 SL2 SLB2 ML SML RWL RBL2 VDD VSS cam_cell
Xbit3 WL BL3 BLB3 SL3 SLB3 ML SML RWL RBL3 VDD VSS cam_cell
Xbit4 WL BL4 BLB4 SL4 SLB4 ML SML RWL RBL4 VDD VSS cam_cell
Xbit5 WL BL5 BLB5 SL5 SLB5 ML SML RWL RBL5 VDD VSS cam_cell
Xbit6 WL BL6 BLB6 SL6 SLB6 ML SML RWL RBL6 VDD VSS cam_cell
Xbit7 WL BL7 BLB7 SL7 SLB7 ML SML RWL RBL7 VDD VSS cam_cell
Xbit8 WL BL8 BLB8 SL8 SLB8 ML SML RWL RBL8 VDD VSS cam_cell
Xbit9 WL BL9 BLB9 SL9 SLB9 ML SML RWL RBL9 VDD VSS cam_cell
Xbit10 WL BL10 BLB10 SL10 SLB10 ML SML RWL RBL10 VDD VSS cam_cell
Xbit11 WL BL11 BLB11 SL11 SLB11 ML SML RWL RBL11 VDD VSS cam_cell
Xbit12 WL BL12 BLB12 SL12 SLB12 ML SML RWL RBL12 VDD VSS cam_cell
Xbit13 WL BL13 BLB13 SL13 SLB13 ML SML RWL RBL13 VDD VSS cam_cell
Xbit14 WL BL14 BLB14 SL14 SLB14 ML SML RWL RBL14 VDD VSS cam_cell
Xbit15 WL BL15 BLB15 SL15 SLB15 ML SML RWL RBL15 VDD VSS cam_cell

Xsense ML SML SEARCH BIAS VMISS MATCH MATCHB VDDSA VSS ml_sense

.ends cam_row
