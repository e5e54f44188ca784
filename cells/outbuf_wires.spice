* SUMMING NODE, COIL TERMINALS
Xwire_sp SP VSS cparasitic C=6f
Xwire_sn SN VSS cparasitic C=6f

* OUTPUTS TO THE MIXER
Xwire_outp OUTP VSS cparasitic C=8f
Xwire_outn OUTN VSS cparasitic C=8f
