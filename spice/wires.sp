* estimated wire loads on leaf ports, from 16 rows of about 3 um and 16 columns of about 5 um
* at roughly 0.15 fF/um for met1 and met2; a drawn block drops the ones on its own nets

.subckt colwires WBL WBLB NEG RBL VSS
* wiring of the drawn column, from its capacitance-only extraction (signoff extract of signoff/column.toml)
* for benches built from the schematic cells; core.sp and the benches that take the column subcircuit
* leave it out, because the drawn column is simulated from its extraction
cwbl WBL VSS 13f
cwblb WBLB VSS 13.4f
cneg NEG VSS 2.9f
crbl RBL VSS 14.9f
.ends

.subckt rowwires WWL RWL VSS
* wordlines across 16 columns, 80 um of met1
cwwl WWL VSS 12f
crwl RWL VSS 12f
.ends

.subckt busload NET VSS
* control or data line from ctrl across the array, about 100 um
cbus NET VSS 15f
.ends

.subckt seqwires ISO SLEEP READY SYNC VSS
* ISO from aon across the 16 read outputs and along rowdec, about 180 um
ciso ISO VSS 27f
* SLEEP to the header, READY from the header to seq and ctrl, SYNC from ctrl to seq
csleep SLEEP VSS 8f
cready READY VSS 15f
csync SYNC VSS 8f
.ends
