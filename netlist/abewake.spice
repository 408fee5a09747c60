* abewake top level

.subckt abewake VDD VSS INP INN OUT IBIAS PD
xbias VDD VSS IBIAS PD PDB NB PB VC RDY abewake_bias
xinput VDD VSS INP INN DRV MIR PG NB REL abewake_input
xoutput VDD VSS DRV MIR OUT PGO INV GN LOOP NB PB VC abewake_output
xmiller DRV COMP OUT VSS abewake_miller
xclamp VDD VSS PG PGO INV GN LOOP PD RDY DRV MIR REL NB abewake_clamp

* wire loads of the drawn cell, each net's total from its extraction
* Couplings to other signal nets are lumped to VSS, except COMP to OUT, which adds to Cc
* and so stays between its own nets.
CwNB NB VSS 58f
CwPB PB VSS 21f
CwVC VC VSS 16f
CwPD PD VSS 39f
CwPDB PDB VSS 30f
CwRDY RDY VSS 20f
CwREL REL VSS 20f
CwIBIAS IBIAS VSS 24f
CwPG PG VSS 46f
CwPGO PGO VSS 18f
CwDRV DRV VSS 48f
CwMIR MIR VSS 85f
CwCOMP COMP VSS 4f
CwCOMPOUT COMP OUT 69f
CwINV INV VSS 15f
CwGN GN VSS 22f
CwLOOP LOOP VSS 28f
CwINP INP VSS 29f
CwINN INN VSS 31f
CwOUT OUT VSS 57f
.ends
