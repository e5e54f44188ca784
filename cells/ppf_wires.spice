* LO INPUTS
Xwire_fp FP VSS cparasitic C=10f
Xwire_fn FN VSS cparasitic C=10f
Xwire_qcm qcm VSS cparasitic C=10f

* STAGE 1 OUTPUTS
Xwire_mid_ip mid_ip VSS cparasitic C=12f
Xwire_mid_qp mid_qp VSS cparasitic C=12f
Xwire_mid_in mid_in VSS cparasitic C=12f
Xwire_mid_qn mid_qn VSS cparasitic C=12f

* OUTPUTS TO VGA FOLLOWERS
Xwire_ip IP VSS cparasitic C=12f
Xwire_in IN VSS cparasitic C=12f
Xwire_qp QP VSS cparasitic C=12f
Xwire_qn QN VSS cparasitic C=12f

* NEIGHBOURING BUSES
* Each bus runs beside the net that a filter capacitor already joins it to.
Xpair_qp QP mid_ip cparasitic C=5f
Xpair_qn QN mid_in cparasitic C=5f
Xpair_in IN mid_qp cparasitic C=5f
Xpair_ip IP mid_qn cparasitic C=5f
Xpair_fp FP mid_qp cparasitic C=5f
Xpair_fn FN mid_qn cparasitic C=5f
Xpair_qcm_ip qcm mid_ip cparasitic C=5f
Xpair_qcm_in qcm mid_in cparasitic C=5f
