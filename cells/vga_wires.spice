* FOLLOWERS AND COUPLING
Xwire_ep ep VSS cparasitic C=4f
Xwire_en en VSS cparasitic C=4f
Xwire_bp bp VSS cparasitic C=6f
Xwire_bn bn VSS cparasitic C=6f
Xwire_cf cf VSS cparasitic C=2f

* SLICE COLLECTORS AND TAILS
Xwire_ca1 ca1 VSS cparasitic C=1.5f
Xwire_cb1 cb1 VSS cparasitic C=1.5f
Xwire_t1 t1 VSS cparasitic C=1.5f
Xwire_u1 u1 VSS cparasitic C=3f
Xwire_ca2 ca2 VSS cparasitic C=2f
Xwire_cb2 cb2 VSS cparasitic C=2f
Xwire_t2 t2 VSS cparasitic C=2f
Xwire_u2 u2 VSS cparasitic C=4f
Xwire_ca4 ca4 VSS cparasitic C=3f
Xwire_cb4 cb4 VSS cparasitic C=3f
Xwire_t4 t4 VSS cparasitic C=3f
Xwire_u4 u4 VSS cparasitic C=6f
Xwire_ca8 ca8 VSS cparasitic C=5f
Xwire_cb8 cb8 VSS cparasitic C=5f
Xwire_t8 t8 VSS cparasitic C=5f
Xwire_u8 u8 VSS cparasitic C=10f
Xwire_td td VSS cparasitic C=5f

* SIGN LINES
Xwire_gp gp VSS cparasitic C=8f
Xwire_gn gn VSS cparasitic C=8f

* SUMMING OUTPUTS
Xwire_sp SP VSS cparasitic C=8f
Xwire_sn SN VSS cparasitic C=8f
