* ----------------------------------------------------------------------------
* pa_offcore.spice  choke, L-match and DC block, Q 12 each
* ----------------------------------------------------------------------------
* Lumped board parts outside the drawn core. Every loss is fixed at 2.44 GHz.
* The shunt C is the L-match's total less what the stack and the choke bring
* to rf_drain, so it is trimmed with the stack, not computed here.

.subckt pa_offcore rf_drain vbat rf_out
.param lchoke = 30n
.param cshunt = 0.45p
.param lmatch = 4.6n
.param cblock = 20p
.param w0     = {2*3.14159265*2.44e9}
.param qel    = 12

* choke, loss as a parallel resistance so it drops no DC
lchoke  vbat     rf_drain {lchoke}
rchoke  vbat     rf_drain {qel*w0*lchoke}

* shunt C at the drain, loss in series so it draws no DC
cshunt  rf_drain nshunt   {cshunt}
rcshunt nshunt   0        {1/(qel*w0*cshunt)}

* series L toward the load, loss in series
lmatch  rf_drain nmatch   {lmatch}
rlmatch nmatch   nblock   {w0*lmatch/qel}

* DC block, loss in series
cblock  nblock   nesr     {cblock}
rcblock nesr     rf_out   {1/(qel*w0*cblock)}
.ends pa_offcore
