* INPUT
Xwire_bp bp VSS cparasitic C=4f
Xwire_bn bn VSS cparasitic C=4f

* COLLECTORS AND COIL
Xwire_cp cp VSS cparasitic C=6f
Xwire_cn cn VSS cparasitic C=6f
Xwire_tail tail VSS cparasitic C=5f

* FOLLOWER OUTPUTS
Xwire_fp FP VSS cparasitic C=5f
Xwire_fn FN VSS cparasitic C=5f
