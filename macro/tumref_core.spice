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

* Wire loads between the blocks
Cw_isum  ISUM    VSS 10f
Cw_ncas  NCAS    VSS 5f
Cw_vcasn VCASN   VSS 5f
Cw_trim4 TRIM4   VSS 5f
Cw_trim3 TRIM3   VSS 5f
Cw_trim2 TRIM2   VSS 5f
Cw_trim1 TRIM1   VSS 5f
Cw_trim0 TRIM0   VSS 5f

.ends tumref_core
