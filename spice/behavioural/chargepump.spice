* ---------------------------------------------------------------------------
* chargepump.spice : behavioural trimmed charge pump for loop debugging
* ---------------------------------------------------------------------------

.subckt chargepump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias vcp vdd vss
.param icp=16u step=0.004

rbias ibias vss 40k

* trim code, 32 is nominal
bcode code vss v = (v(trim5)>{vdd/2}?32:0) + (v(trim4)>{vdd/2}?16:0) + (v(trim3)>{vdd/2}?8:0)
+                + (v(trim2)>{vdd/2}?4:0)  + (v(trim1)>{vdd/2}?2:0)  + (v(trim0)>{vdd/2}?1:0)

* source and sink, steered by up and dn
bup vdd vcp i = {icp} * 0.5*(1+tanh(20*(v(up)-{vdd/2}))) * (v(en)>{vdd/2}?1:0)
bdn vcp vss i = {icp} * (1 + {step}*(v(code)-32)) * 0.5*(1+tanh(20*(v(dn)-{vdd/2}))) * (v(en)>{vdd/2}?1:0)
rcode code vss 1meg
.ends chargepump
