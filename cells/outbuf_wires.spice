* SUMMING NODE, COIL TERMINALS
* The core's extracted netlist carries the summing wires from both VGAs to its SP and SN pins,
* two TopMetal2 columns 40 um apart halfway between the VGAs (layout/core.tcl). The coil and the
* followers are taken to stand between the two columns, so each pin reaches its coil terminal
* and its follower's base on about 40 um of TopMetal2 (0.069 fF/um by Magic's coefficients).
Xwire_sp SP VSS cparasitic C=3f
Xwire_sn SN VSS cparasitic C=3f

* OUTPUTS TO THE MIXER
Xwire_outp OUTP VSS cparasitic C=8f
Xwire_outn OUTN VSS cparasitic C=8f
