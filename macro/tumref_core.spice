* ----------------------------------------------------------------------------
* tumref_core.spice    both loops and the trim mirror
* ----------------------------------------------------------------------------

.subckt tumref_core VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VGP_PTC VGN_PTC VCP_PTC VGP_NTC VGN_NTC VCP_NTC NCAS VCASN ISUM

* Loops
XPTC  VDD VSS VGP_PTC VGN_PTC VCP_PTC ISUM tumref_ptc
XNTC  VDD VSS VGP_NTC VGN_NTC VCP_NTC ISUM tumref_ntc

* Sum diode and trim mirror
XTRIM VSS ISUM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NCAS VCASN tumref_trim

.ends tumref_core
