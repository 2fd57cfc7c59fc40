* estimated wire loads on leaf ports, from 16 rows of about 3 um and 16 columns of about 5 um
* at roughly 0.15 fF/um for met1 and met2; a drawn block drops the ones on its own nets

.subckt colwires WBL WBLB NEG RBL VSS
* for benches of the schematic column; core.sp leaves it out because the drawn column is extracted
* write bitlines, 48 um of met2
cwbl WBL VSS 7f
cwblb WBLB VSS 7f
* NEG runs from the driver to the clamp only
cneg NEG VSS 3f
* read bitline, 48 um of met2
crbl RBL VSS 7f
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
