* ----------------------------------------------------------------------------
* pa_offcore.spice  choke, H2 trap, L-match and DC block
* ----------------------------------------------------------------------------
* Lumped board parts outside the drawn core, each with a Q of 12. The choke,
* match and block losses are fixed at 2.44 GHz and the trap's at its own
* 4.88 GHz. The shunt C is the L-match's total less what the stack, the
* choke and the trap bring to rf_drain, so it is trimmed with them, not
* computed here.

.subckt pa_offcore rf_drain vbat rf_out
.param lchoke = 30n
.param ltrap  = 4.26n
.param ctrap  = 0.250p
.param cshunt = 0.1158p
.param lmatch = 4.6n
.param cblock = 20p
.param w0     = {2*3.14159265*2.44e9}
.param w2     = {2*w0}
.param qel    = 12

* choke, loss as a parallel resistance so it drops no DC
lchoke  vbat     rf_drain {lchoke}
rchoke  vbat     rf_drain {qel*w0*lchoke}

* series trap at twice the carrier, reads as 0.333 pF at the carrier
ltrap   rf_drain ntrap1   {ltrap}
ctrap   ntrap1   ntrap2   {ctrap}
rtrap   ntrap2   0        {w2*ltrap/qel}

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
