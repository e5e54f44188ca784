* BIAS LINES
Xwire_nbhv NBHV VSS cparasitic C=20f
Xwire_nblv NBLV VSS cparasitic C=10f
Xwire_refi REFI VSS cparasitic C=15f
Xwire_refq REFQ VSS cparasitic C=15f
Xwire_lpb LPB VSS cparasitic C=10f
