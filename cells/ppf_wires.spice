* LO INPUTS
Xwire_fp FP VSS cparasitic C=3f
Xwire_fn FN VSS cparasitic C=3f
Xwire_qcm qcm VSS cparasitic C=2f

* STAGE 1 OUTPUTS
Xwire_mid_ip mid_ip VSS cparasitic C=3f
Xwire_mid_qp mid_qp VSS cparasitic C=3f
Xwire_mid_in mid_in VSS cparasitic C=3f
Xwire_mid_qn mid_qn VSS cparasitic C=3f

* OUTPUTS TO VGA FOLLOWERS
Xwire_ip IP VSS cparasitic C=4f
Xwire_in IN VSS cparasitic C=4f
Xwire_qp QP VSS cparasitic C=4f
Xwire_qn QN VSS cparasitic C=4f
