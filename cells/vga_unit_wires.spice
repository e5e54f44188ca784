* SHARED LINES, ONE UNIT'S SHARE
Xwire_bp BP VSS cparasitic C=0.4f
Xwire_bn BN VSS cparasitic C=0.4f
Xwire_sp SP VSS cparasitic C=0.5f
Xwire_sn SN VSS cparasitic C=0.5f
Xwire_gp GP VSS cparasitic C=0.5f
Xwire_gn GN VSS cparasitic C=0.5f

* COLLECTORS AND TAILS
Xwire_ca ca VSS cparasitic C=0.6f
Xwire_cb cb VSS cparasitic C=0.6f
Xwire_t t VSS cparasitic C=0.6f
Xwire_td td VSS cparasitic C=0.6f
Xwire_cda cda VSS cparasitic C=0.3f
Xwire_cdb cdb VSS cparasitic C=0.3f
Xwire_u u VSS cparasitic C=1.2f
