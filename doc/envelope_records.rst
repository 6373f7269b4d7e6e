=================================
kelstack envelope model records
=================================

kelstack_env is a memoryless complex-envelope model of the whole amplifier,
written in Verilog-A for OpenVAF and run in ngspice as an OSDI device. It
maps the input envelope to the output envelope through AM-AM and AM-PM
curves that depend on the battery voltage and the trim code. Its parameters
are fitted at each corner to transistor-level runs of the whole amplifier by
the model bench, which then compares the model's output power at 3 dB
compression with the transistors'. The long modulated records below are too
long for transistor runs and are made with the model alone.

1. Model
========

Both envelopes are in volts peak at 50 ohm, so P = \|A\|^2 / 100 ohm on both
sides. The input is the available wave of the 50 ohm source (0 dBm is
0.316 V), and the output is the voltage across the 50 ohm load. The ports are
listed in the following table.

======== ========= ===============================================
Port     Direction Description
======== ========= ===============================================
in_i     input     in-phase input envelope, V
in_q     input     quadrature input envelope, V
vbat     input     battery voltage, V
code     input     trim code as a voltage (0 to 15)
out_i    output    in-phase output envelope across 50 ohm, V
out_q    output    quadrature output envelope across 50 ohm, V
======== ========= ===============================================

With A the input amplitude, the output amplitude and phase are

* bias = (17 + code) / 25, the DAC's scaling of the bias current,
* G_ss = gain_small bias^n_code, the quiescent small-signal gain,
* G(A) = gain_large - (gain_large - G_ss) / (1 + A^2 / a_expand^2),
* A_sat = a_sat (vbat - v_knee) / (3.0 - v_knee),
* A_out = G A / (1 + (G A / A_sat)^(2 smooth))^(1 / (2 smooth)),
* phi = phi_small + phi_code (code - 8) + phi_vbat (vbat - 3.0) +
  alpha A^2 / (1 + beta A^2), in degrees.

The stack is biased in deep class AB (2 mA quiescent), so its gain rises by
3.4 dB from -24 to -14 dBm of drive before it compresses. A Rapp curve alone
can't follow that rise (fitted to the 16 runs that the bench then made, it
left 0.77 dB rms and turned into a hard limiter), so G(A) moves from the quiescent gain
toward a large-signal gain as the drive grows, and the Rapp term then
saturates it.
The saturated output follows the headroom above v_knee, which stands for the
four devices' knees. The small-signal phase moves with the bias current and
the battery, and the AM-PM grows with the input amplitude (Saleh form).

2. Fit and model bench
======================

The model bench (benches/model.tcl) runs the whole amplifier as the
compression bench does: 450 carrier cycles from the powered-up operating
point, measured over the last 20. It makes 12 transistor runs at each
corner, at most 8 at once, at the points listed in the following table.

=================================== ============== =========
Drive (dBm)                          Battery (V)    Code
=================================== ============== =========
-24, -14, -9, -6, -3, -1, 1, 3       3.0            8
-1                                   2.4            8
-6                                   3.6            8
-24                                  3.0            0 and 15
=================================== ============== =========

The run at -1 dBm and 2.4 V lies on the saturated top of its curve and sets
the knee. The run at -6 dBm and 3.6 V lies on the bend, and with the main
drives it fixes the smoothness of the Rapp term against the ceiling. The
fit fails unless the sweep holds every main drive, six or more of them, and
two or more points at another battery and at another code, so that each
group of parameters has a point more than it fits. The decks use ngspice's
KLU solver. The ten runs at 3.0 V gave the same output powers and phases
with KLU as with the default solver to the printed digits, at tt and
ss_cold.

The AM-AM parameters are fitted in dB by Levenberg-Marquardt (at most 200
steps from each of three fixed starts). The phase terms are linear for a
given beta, which is searched on a log grid and refined by golden section.
The fitted model is then run in ngspice at the same points, and it must
agree with the fit's own equations within 0.01 dB and 0.1 degrees. Its
3 dB compression comes from the eight main drives by the same procedure as
the transistors'.

The figures at tt, 3.0 V, are listed in the following table. They come from
``signoff sim signoff/kelstack.toml model --corner tt``, with the stack,
ladder and DAC extracted and the driver and mirror as schematics. The
``make envelope`` run of section 3 gave the same figures. These runs, and
the records of section 3, were made on the drain-equalised mirror while the
deep n-well junctions were still counted twice (verification records,
section 4). The sign-off run with them counted once gives the model within
0.051 dB of the transistors at every corner (datasheet, section 9); the
records were not made again.

================================================ ============ ==========
Figure                                           Transistors  Model
================================================ ============ ==========
Output power at 3 dB compression (dBm)           12.161       12.211
Error of the model (row model_agreement, dB)                  0.050
Drive at 3 dB compression (dBm)                  -3.82        -3.62
Small-signal gain at -24 dBm (dB)                18.98        18.83
AM-PM at compression against -24 dBm (deg)       31.1         32.9
Gate bias still to settle, worst run (mV)        2.22
Fit error over the 12 runs, rms                               0.062 dB, 1.69 deg
================================================ ============ ==========

The transistors' drive, gain and AM-PM at compression are taken from the
bench's eight main runs by the compression bench's procedure, and their
AM-PM is interpolated between their phases at -6 and -3 dBm. The fitted
parameters at tt are listed in the following table.

============ ============ ============ ============
Parameter    Value        Parameter    Value
============ ============ ============ ============
gain_small   6.715        phi_small    164.32 deg
gain_large   42.61        phi_code     0.789 deg
a_expand     0.0755 V     phi_vbat     2.07 deg/V
n_code       1.472        alpha        10150 deg/V^2
a_sat        1.359 V      beta         253.9 /V^2
smooth       0.726
v_knee       1.253 V
============ ============ ============ ============

gain_large is never reached, because the Rapp term compresses the gain well
before it. The fit has no transistor point between -24 and -14 dBm, so the
shape of the expansion between them is the model's own.

The bench was also run at each other corner at 3.0 V, one corner at a time
(``signoff sim signoff/kelstack.toml model --corner CORNER``). The results
are listed in the following table.

========= ============= ============= ========== =============== ==========
Corner    Transistors   Model         Error      Gate offset     Fit rms
          (dBm)         (dBm)         (dB)       (mV)            (dB, deg)
========= ============= ============= ========== =============== ==========
tt        12.161        12.211        0.050      2.22            0.062, 1.7
ss_hot    11.302        11.332        0.030      4.39            0.073, 2.6
ss_cold   12.673        12.716        0.043      3.16            0.049, 2.8
ff_cold   12.689        12.741        0.052      3.75            0.057, 0.8
ff_hot    11.950        11.969        0.020      4.56            0.077, 0.8
========= ============= ============= ========== =============== ==========

Until the runs were cut to 12, the bench ran three drives (-6, -1 and
3 dBm) at each of 2.4 and 3.6 V, for 900 cycles, since 3 dBm at 2.4 V left
g3 creeping at ss_cold (design failure notes, note 21). On the same tree
and machine it read the following at the two corners it was run at. The
ss_cold run missed the row settled_model on g1's slow tail in a 900-cycle
run (design failure notes, note 29).

========= ============= ============= ========== =============== ==========
Corner    Transistors   Model         Error      Gate offset     Fit rms
          (dBm)         (dBm)         (dB)       (mV)            (dB, deg)
========= ============= ============= ========== =============== ==========
tt        12.161        12.184        0.023      3.79            0.067, 1.8
ss_cold   12.673        12.640        0.033      28.6            0.085, 2.5
========= ============= ============= ========== =============== ==========

Every parameter stays fixed by the data with one drive at each other
battery. The linearised standard errors,
from each fit's Jacobian at its solution and its own rms residual, are
listed in the following table for the 16-run and 12-run fits at tt.

=========== ==================== ====================
Parameter   16 runs              12 runs
=========== ==================== ====================
v_knee      1.234 +- 0.025 V     1.253 +- 0.044 V
n_code      1.53 +- 0.22         1.47 +- 0.15
smooth      0.63 +- 0.23         0.73 +- 0.35
phi_code    0.79 +- 0.20 deg     0.79 +- 0.21 deg
phi_vbat    3.4 +- 1.5 deg/V     2.1 +- 2.7 deg/V
alpha       8000 +- 1800 deg/V^2 10150 +- 2800 deg/V^2
beta        200 +- 44 /V^2       254 +- 67 /V^2
=========== ==================== ====================

The battery phase slope is the loosest. The model's phase lies 1.7 deg
above both battery runs at tt, no more than its error at the main drives,
and one drive at each battery leaves the slope's standard error above the
slope itself. At ss_cold the same errors are 0.031 V on v_knee, 0.028 on
n_code, 0.16 on smooth and 4.7 deg/V on phi_vbat (2.1 deg/V with 16 runs).
The 12-run fit, evaluated at the battery runs of the 16-run bench that it
no longer makes (-6 and 3 dBm at 2.4 V, -1 and 3 dBm at 3.6 V), missed
their output power by at most 0.11 dB at tt and 0.24 dB at ss_cold, and
their phase by at most 3.8 deg.

One model bench run at ss_cold took 351 s of CPU (user plus system, all
processes, under ``/usr/bin/time``) and 1.9 minutes of wall time, against
749 s and 3.2 minutes for the 16-run bench run on the same tree just
before. At tt it took 353 s against 745 s. Two other workers shared the
machine's eight cores during these runs, so single figures vary by about
a fifth from run to run.

3. Long records
===============

``make envelope`` runs the model bench at tt and then
``tools/envelope_records.tcl``, which reads the fitted parameters from the
bench's output, writes each record as a PWL pair on the model's inputs, and
runs the model in ngspice at 3.0 V and code 8. The records are listed in the
following table.

============== ==================================================================
Record         Definition
============== ==================================================================
GFSK           1 Mbit/s, BT 0.5, h 0.5, 10,000 symbols, 8 samples a symbol
               (8 MHz), seed 1, at the 0 dBm rated drive
OFDM           100 symbols of 64 QPSK subcarriers 7.8125 kHz apart (0.5 MHz
               occupied), FFT of 512 at 4 MHz, prefix 128, raised-cosine taper
               of 32 samples over the prefix, seed 2, average drive set so its
               peak reaches the model's compression drive
============== ==================================================================

The adjacent-channel power ratio is taken in 1 MHz channels at 1 MHz offset
(both records) and at 2 MHz offset (GFSK), against the 1 MHz main channel,
from a Welch spectrum of 1024-point Hann windows, and the worse side is
given. EVM is taken after one complex gain over the whole record. The GFSK
phase error is the rms of the output phase against the transmitted phase
after its mean is removed. The input record's own figures are given beside
the output's, so the model's share can be told apart.

The results are listed in the following table. They come from one run of
``make envelope``, whose model bench is the tt run of section 2, and they
are the model's, not the transistors'.

============================================ ============ ============
Figure                                        Input        Output
============================================ ============ ============
GFSK power (dBm)                             0.00         12.44
GFSK rms phase error (deg)                   0.000        0.001
GFSK ACPR, 1 MHz offset (dB)                 -21.6        -21.6
GFSK ACPR, 2 MHz offset (dB)                 -65.3        -65.2
OFDM peak-to-average ratio (dB)              9.66         4.24
OFDM average power (dBm)                     -13.28       7.98
OFDM peak drive (dBm)                        -3.62
OFDM EVM (%)                                 0.000        14.0
OFDM ACPR, 1 MHz offset (dB)                 -71.2        -27.5
============================================ ============ ============

The GFSK record has a constant envelope, so the memoryless model gives it a
fixed gain and phase, and its spectrum and phase are those of the source.
Its output at 0 dBm drive is 3.6 dB of drive beyond compression. The OFDM
record's average drive (-13.3 dBm) lies where the model's gain is still
expanding, and its peaks reach compression. Over the record the model's gain
runs from 16.5 dB for the weakest samples to 22.5 dB near -15 dBm and back
to 15.9 dB at the peaks, while its phase turns by 37 degrees. These set the
14.0 % EVM and the -27.5 dB ACPR, and the output's peak-to-average ratio
falls from 9.7 to 4.2 dB.

One run of ``tools/envelope_records.tcl`` on both records took 170 s of CPU,
both ngspice runs and the Tcl measurements included. The whole of
``make envelope`` with the 12-run model bench, with the netlists and
extractions already built, took 530 s of CPU and 2.7 minutes of wall time.

4. Limits of the model
======================

The model has no memory. The bias settling under the carrier, which takes
microseconds (gate offsets are measured by the bench but not modelled), and
the bandwidth of the match are not in it, so ACPR and EVM from the model
leave out any effect of the envelope's rate. The fit spans -24 to 3 dBm of
drive, 2.4 to 3.6 V and codes 0 to 15 at one temperature per corner, and the
curves outside that span are extrapolated. Below -24 dBm the model's gain
falls to 16.5 dB, which no transistor run of the fit checks.
