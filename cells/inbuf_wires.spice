* INPUT
Xwire_bp bp VSS cparasitic C=4f
Xwire_bn bn VSS cparasitic C=4f

* COLLECTORS AND COIL
Xwire_cp cp VSS cparasitic C=6f
Xwire_cn cn VSS cparasitic C=6f
Xwire_tail tail VSS cparasitic C=5f

* FOLLOWER OUTPUTS
* To the core's FP and FN pins, which lie on the filter's input buses at its left end, between
* the two VGAs' rows (layout/core.tcl). The stage is taken to stand in the free space between
* those rows, left of the filter's output wires, so each wire is about 30 um of Metal3 (0.4 um,
* 0.068 fF/um by Magic's coefficients) that crosses the output wires at right angles: 2 fF,
* and 3 fF with the stage's own stubs.
Xwire_fp FP VSS cparasitic C=3f
Xwire_fn FN VSS cparasitic C=3f
