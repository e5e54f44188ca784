* FOLLOWERS AND COUPLING
Xwire_ep ep VSS cparasitic C=5f
Xwire_en en VSS cparasitic C=5f
Xwire_bp bp VSS cparasitic C=2f
Xwire_bn bn VSS cparasitic C=2f
Xwire_cf cf VSS cparasitic C=2f
Xwire_ng ng VSS cparasitic C=2f

* SIGN LINES TO THE ARRAY
Xwire_gp gp VSS cparasitic C=2f
Xwire_gn gn VSS cparasitic C=2f

* SUMMING OUTPUTS TO THE ARRAY
Xwire_sp SP VSS cparasitic C=2f
Xwire_sn SN VSS cparasitic C=2f
