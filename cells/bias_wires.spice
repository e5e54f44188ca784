* BIAS LINES
* The core's extracted netlist carries LPB, NBLV, QON and the supplies to both VGAs on its own
* risers right of the filter (layout/core.tcl). The bias cell is taken to stand beside those
* risers, so LPB and NBLV reach them on about 20 um (2 fF). NBHV also feeds the input and output
* stages, which stand between the VGAs left of the filter, about 300 um away across the core
* (20 fF at 0.065 fF/um of Metal3 or Metal4). REFI and REFQ run from the bias to each VGA's REF
* pin inside the core, about 175 um across and 120 um up or down: 300 um, 20 fF each.
Xwire_nbhv NBHV VSS cparasitic C=20f
Xwire_nblv NBLV VSS cparasitic C=2f
Xwire_refi REFI VSS cparasitic C=20f
Xwire_refq REFQ VSS cparasitic C=20f
Xwire_lpb LPB VSS cparasitic C=2f
