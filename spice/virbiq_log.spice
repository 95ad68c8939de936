* ============================================================================
* virbiq_log.spice  logarithmic input cell, both halves
* ============================================================================
* The input pin is the log node itself: the diode's base and collector carry
* every base current of the cell, so no beta error reaches u.

.subckt virbiq_log vss inp inn

* input diodes

xqlp_1   inp   inp   vss   vss   virbiq_q32   $ 288 units, sets u; one of the eight DC-path junctions
xqlp_2   inp   inp   vss   vss   virbiq_q32
xqlp_3   inp   inp   vss   vss   virbiq_q32
xqlp_4   inp   inp   vss   vss   virbiq_q32
xqlp_5   inp   inp   vss   vss   virbiq_q32
xqlp_6   inp   inp   vss   vss   virbiq_q32
xqlp_7   inp   inp   vss   vss   virbiq_q32
xqlp_8   inp   inp   vss   vss   virbiq_q32
xqlp_9   inp   inp   vss   vss   virbiq_q32
xqln_1   inn   inn   vss   vss   virbiq_q32   $ 288 units, sets u
xqln_2   inn   inn   vss   vss   virbiq_q32
xqln_3   inn   inn   vss   vss   virbiq_q32
xqln_4   inn   inn   vss   vss   virbiq_q32
xqln_5   inn   inn   vss   vss   virbiq_q32
xqln_6   inn   inn   vss   vss   virbiq_q32
xqln_7   inn   inn   vss   vss   virbiq_q32
xqln_8   inn   inn   vss   vss   virbiq_q32
xqln_9   inn   inn   vss   vss   virbiq_q32

* wire loads
xwp      inp   vss   cparasitic  c=40f      $ pad route and array rows
xwn      inn   vss   cparasitic  c=40f

.ends virbiq_log
