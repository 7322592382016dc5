* probes of the row under test that read alike on the schematic row and the extracted one
* each net is named in both spellings (xbit0.g schematic, xbit0_g extracted); the spelling the netlist
* lacks is a node of its own, held at 0 V by its resistor, so the sum reads the net that exists
Rg_first_s xword.xrow.xbit0.g 0 1T
Rg_first_e xword.xrow.xbit0_g 0 1T
Bg_first g_first 0 V = v(xword.xrow.xbit0.g) + v(xword.xrow.xbit0_g)
Rg_last_s xword.xrow.xbit15.g 0 1T
Rg_last_e xword.xrow.xbit15_g 0 1T
Bg_last g_last 0 V = v(xword.xrow.xbit15.g) + v(xword.xrow.xbit15_g)

* the latch's copy of VMISS, and its first-stage nodes, of which the first to cross VDD/2 marks the firing
Rvcopy_s xword.xrow.xsense.vcopy 0 1T
Rvcopy_e xword.xrow.xsense_vcopy 0 1T
Bvcopy vcopy 0 V = v(xword.xrow.xsense.vcopy) + v(xword.xrow.xsense_vcopy)
Rda_s xword.xrow.xsense.da 0 1T
Rda_e xword.xrow.xsense_da 0 1T
Rdb_s xword.xrow.xsense.db 0 1T
Rdb_e xword.xrow.xsense_db 0 1T
Blatch latch 0 V = max(v(xword.xrow.xsense.da) + v(xword.xrow.xsense_da), v(xword.xrow.xsense.db) + v(xword.xrow.xsense_db))

* threshold of the match devices: a copy of one, diode-connected at 0.1 uA per square with its source at SML,
* so vt_ms is SML plus the threshold with SML's body effect
Esml_copy sml_copy 0 xword.sml 0 1
Xvt vt_ms vt_ms sml_copy 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ivt 0 vt_ms 76n
