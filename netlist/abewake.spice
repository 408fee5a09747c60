* abewake top level

.subckt abewake VDD VSS INP INN OUT IBIAS PD
xbias VDD VSS IBIAS PD PDB NB PB VC abewake_bias
xinput VDD VSS INP INN DRV MIR PG NB abewake_input
xoutput VDD VSS DRV MIR OUT PGO INV GN LOOP NB PB VC abewake_output
xmiller DRV COMP OUT VSS abewake_miller
xclamp VDD VSS PG PGO INV GN LOOP PD PDB abewake_clamp

* estimated wire loads, about 0.1 fF/um on metal 1 and 2
* NB runs to 13 mirror gates across the cell, PG and PGO to the large gates and the clamp
CwNB NB VSS 15f
CwPB PB VSS 5f
CwVC VC VSS 3f
CwPDB PDB VSS 8f
CwPG PG VSS 8f
CwPGO PGO VSS 6f
CwDRV DRV VSS 8f
CwMIR MIR VSS 6f
CwCOMP COMP VSS 3f
CwINV INV VSS 4f
CwGN GN VSS 6f
CwLOOP LOOP VSS 4f
CwOUT OUT VSS 15f
.ends
