* ----------------------------------------------------------------------------
* tumref.spice    trimmed 100 nA current reference, top level
* ----------------------------------------------------------------------------

.subckt tumref VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT ISNK1 ISNK2 ISNK3 ISRC

XCORE    VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+        VGP_PTC VGN_PTC VCP_PTC VGP_NTC VGN_NTC VCP_NTC NCAS VCASN ISUM tumref_core
XSTARTUP VDD VSS VGP_PTC VCP_PTC VGP_NTC VCP_NTC ISUM tumref_startup
XTREE    VDD VSS VGP_PTC NCAS ISUM IOUT ISNK1 ISNK2 ISNK3 ISRC VCASN tumref_tree

* Wire loads between the blocks
Cw_vgpp  VGP_PTC VSS 20f
Cw_vcpp  VCP_PTC VSS 15f
Cw_vgpn  VGP_NTC VSS 15f
Cw_vcpn  VCP_NTC VSS 15f
Cw_vgnp  VGN_PTC VSS 2f
Cw_vgnn  VGN_NTC VSS 2f
Cw_ncas  NCAS    VSS 10f
Cw_vcasn VCASN   VSS 10f
Cw_isum  ISUM    VSS 10f
Cw_iout  IOUT    VSS 20f
Cw_isnk1 ISNK1   VSS 20f
Cw_isnk2 ISNK2   VSS 20f
Cw_isnk3 ISNK3   VSS 20f
Cw_isrc  ISRC    VSS 20f
Cw_trim4 TRIM4   VSS 10f
Cw_trim3 TRIM3   VSS 10f
Cw_trim2 TRIM2   VSS 10f
Cw_trim1 TRIM1   VSS 10f
Cw_trim0 TRIM0   VSS 10f
Cw_vdd   VDD     VSS 50f

.ends tumref
