* ============================================================================
* virbiq_log.spice  logarithmic input cell, both halves
* ============================================================================
* The input pin is the log node itself: the diode's base and collector carry
* every base current of the cell, so no beta error reaches u.

* HBT self-heating is off: at a few uA it is under 0.1 K, and with it on
* the model stalls at zero current in power-down.

.subckt virbiq_log vss inp inn

* input diodes
xqlp   inp   inp   vss   vss   npn13G2  Nx=1 selft=0 $ unit junction, sets u = IS exp(V/nVT)
xqln   inn   inn   vss   vss   npn13G2  Nx=1 selft=0 $ unit junction, sets u = IS exp(V/nVT)

* wire loads
xwp    inp   vss   cparasitic  c=15f                $ pad route and array rows
xwn    inn   vss   cparasitic  c=15f                $ pad route and array rows

.ends virbiq_log
