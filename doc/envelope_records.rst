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
can't follow that rise (fitted to the 16 runs of section 2, it left 0.77 dB
rms and turned into a hard limiter), so G(A) moves from the quiescent gain
toward a large-signal gain as the drive grows, and the Rapp term then
saturates it.
The saturated output follows the headroom above v_knee, which stands for the
four devices' knees. The small-signal phase moves with the bias current and
the battery, and the AM-PM grows with the input amplitude (Saleh form).

2. Fit and model bench
======================

The model bench (benches/model.tcl) runs the whole amplifier as the
compression bench does: 450 carrier cycles from the powered-up operating
point (900 at 2.4 and 3.6 V), measured over the last 20. It makes 16
transistor runs at each corner, at most 8 at once, at the points listed in
the following table.

=================================== ============== =========
Drive (dBm)                          Battery (V)    Code
=================================== ============== =========
-24, -14, -9, -6, -3, -1, 1, 3       3.0            8
-6, -1, 3                            2.4            8
-6, -1, 3                            3.6            8
-24                                  3.0            0 and 15
=================================== ============== =========

The AM-AM parameters are fitted in dB by Levenberg-Marquardt (at most 200
steps from each of three fixed starts). The phase terms are linear for a
given beta, which is searched on a log grid and refined by golden section.
The fitted model is then run in ngspice at the same points, and it must
agree with the fit's own equations within 0.01 dB and 0.1 degrees. Its
3 dB compression comes from the eight main drives by the same procedure as
the transistors'.

The figures at tt, 3.0 V, are listed in the following table. They come from
``signoff sim signoff/kelstack.toml model --corner tt``, with the stack,
ladder and DAC extracted and the driver and mirror as schematics.

================================================ ============ ==========
Figure                                           Transistors  Model
================================================ ============ ==========
Output power at 3 dB compression (dBm)           12.132       12.145
Error of the model (row model_agreement, dB)                  0.013
Drive at 3 dB compression (dBm)                  -3.98        -3.83
Small-signal gain at -24 dBm (dB)                19.12        18.98
AM-PM at compression against -24 dBm (deg)       30.4         32.0
Gate bias still to settle, worst run (mV)        2.42
Fit error over the 16 runs, rms                               0.067 dB, 1.78 deg
================================================ ============ ==========

The transistors' drive and gain at compression are those of the compression
bench (``signoff sim signoff/kelstack.toml compression --corner tt``), whose
eight runs are the same as the model bench's main ones and give the same
output powers. The transistors' AM-PM at compression is interpolated from
their phases at -6 and -3 dBm. The fitted parameters at tt are listed in the
following table.

============ ============ ============ ============
Parameter    Value        Parameter    Value
============ ============ ============ ============
gain_small   6.821        phi_small    166.06 deg
gain_large   59.79        phi_code     0.774 deg
a_expand     0.0871 V     phi_vbat     3.40 deg/V
n_code       1.506        alpha        7660 deg/V^2
a_sat        1.359 V      beta         195.1 /V^2
smooth       0.632
v_knee       1.238 V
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
tt        12.132        12.145        0.013      2.42            0.067, 1.8
ss_hot    11.289        11.276        0.013      5.02            0.097, 2.6
ss_cold   12.672        12.636        0.037      3.27            0.091, 2.6
ff_cold   12.644        12.674        0.030      1.89            0.060, 0.9
ff_hot    11.895        11.917        0.022      2.10            0.079, 0.8
========= ============= ============= ========== =============== ==========

The tt and ss_cold figures come from later runs than the others, made after
the runs at 2.4 and 3.6 V were lengthened to 900 cycles; the other three
corners were run with 450 cycles at every point. With 450 cycles the
run at 3 dBm and 2.4 V ended with g3 still creeping by a few tenths of a
millivolt between the settling windows, which the estimate bounds at 99
steps and read as 75.7 mV (error 0.041 dB). A 2 us run of the same deck
showed g3 only 1.0 mV above its value at 450 cycles, and with 900 cycles the
estimate reads 3.27 mV.

One model bench run at tt took 521 s of CPU (16 transistor runs of about
33 s each, the fit and the model run) and 3.3 minutes of wall time, with 450
cycles at every point. With 900 cycles at 2.4 and 3.6 V the run at ss_cold
took 614 s of CPU and 3.2 minutes of wall time.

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
GFSK power (dBm)                             0.00         12.40
GFSK rms phase error (deg)                   0.000        0.001
GFSK ACPR, 1 MHz offset (dB)                 -21.6        -21.6
GFSK ACPR, 2 MHz offset (dB)                 -65.3        -65.1
OFDM peak-to-average ratio (dB)              9.66         4.32
OFDM average power (dBm)                     -13.50       7.84
OFDM peak drive (dBm)                        -3.83
OFDM EVM (%)                                 0.000        13.9
OFDM ACPR, 1 MHz offset (dB)                 -71.2        -27.7
============================================ ============ ============

The GFSK record has a constant envelope, so the memoryless model gives it a
fixed gain and phase, and its spectrum and phase are those of the source.
Its output at 0 dBm drive is 3.8 dB of drive beyond compression. The OFDM
record's average drive (-13.5 dBm) lies where the model's gain is still
expanding, and its peaks reach compression. Over the record the model's gain
runs from 16.7 dB for the weakest samples to 22.6 dB near -15 dBm and back
to 16.0 dB at the peaks, while its phase turns by 35 degrees. These set the
13.9 % EVM and the -27.7 dB ACPR, and the output's peak-to-average ratio
falls from 9.7 to 4.3 dB.

One run of ``tools/envelope_records.tcl`` on both records took 170 s of CPU,
both ngspice runs and the Tcl measurements included. The whole of
``make envelope``, with the netlists and extractions already built, took
740 s of CPU and 3.2 minutes of wall time.

4. Limits of the model
======================

The model has no memory. The bias settling under the carrier, which takes
microseconds (gate offsets are measured by the bench but not modelled), and
the bandwidth of the match are not in it, so ACPR and EVM from the model
leave out any effect of the envelope's rate. The fit spans -24 to 3 dBm of
drive, 2.4 to 3.6 V and codes 0 to 15 at one temperature per corner, and the
curves outside that span are extrapolated. Below -24 dBm the model's gain
falls to 16.7 dB, which no transistor run of the fit checks.
