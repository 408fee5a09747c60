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
CwNB NB VSS 91f
CwPB PB VSS 22f
CwVC VC VSS 16f
CwPD PD VSS 43f
CwPDB PDB VSS 16f
CwRDY RDY VSS 43f
CwREL REL VSS 57f
CwIBIAS IBIAS VSS 27f
CwPG PG VSS 60f
CwPGO PGO VSS 18f
CwDRV DRV VSS 65f
CwMIR MIR VSS 172f
CwCOMP COMP VSS 4f
CwCOMPOUT COMP OUT 69f
CwINV INV VSS 15f
CwGN GN VSS 22f
CwLOOP LOOP VSS 29f
CwINP INP VSS 33f
CwINN INN VSS 35f
CwOUT OUT VSS 61f
.ends
