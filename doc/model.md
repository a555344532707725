# Behavioural model

python/skaref/model.py predicts the trimmed, in-service vref of the macro from figures that the
model bench (benches/model.py) measures on the blocks at one corner. Nothing in it is typed in from
an earlier run. The bench then runs the trimmed macro in service at vbat 2.2, 2.8 and 3.2 V and
prints the largest difference as vref_err_mv.

## Equations

In service, every regular cycle moves vref by s (X_w - vref) + c, where X_w is the window average
of X, s the share of the distance that one window tracks and c the charge step of one cycle. vref
comes to rest at the fixed point

    vref = X_w(T, vbat, k) + c / s
    X_w(T, vbat, k) = X16(T, vbat) (1 + 0.004 (k - 16)) (1 + e_k)

with e_k the measured departure of tap k from the trim law. X16(T, vbat) is the core's DC output at
code 16 over 0 to 70 C at the corner's supply, plus its move over vbat at the corner's temperature.

The held node's noise from 0.1 to 10 Hz has two terms, summed in power:

- kT/C of the capacitance on vref. Each window leaves a white sample behind, and the once-a-cycle
  update is a first-order lowpass, 1 / (1 - (1 - s) z^-1), so of the total kT/C the share inside
  the band is the filter's power gain integrated over the band, divided by its integral up to 50 Hz.
- The core's noise from `.noise` in the on-phase. The window averages X, a sinc of its length,
  and the samples once a cycle fold everything above 50 Hz into the band, where the model takes it
  as white. Below 50 Hz the core's own spectrum passes. The filter then weights both with
  s^2 / |1 - (1 - s) z^-1|^2.

At tt the core's noise at vcore from 0.1 to 10 Hz is 153 uV rms, almost all of it the flicker
noise of the PNPs in the kit's model (Q1 120 uV, the eight Q2 86 uV together; `.noise` with a
per-device summary, scratch run of 2026-12-23). Below the filter's corner it passes to vref, so it
sets the estimate (94 of 96 uV at tt, model bench).

ngspice has no periodic noise analysis, so the noise figure is an estimate. It treats the core's
flicker noise as stationary although the core runs for 100 us in every 10 ms.

The trim yield comes from 200 fixed-seed draws (seed 1). Each draw moves X16 by the sum over the
matched devices of the core and the EA of (dX16/dp) sigma_p z, with z a standard normal number. The
sensitivity dX16/dp comes from an operating point with the device's parameter stepped (threshold by
1 mV, PNP area and resistor body by 1 %), and sigma_p from the kit's matching constants in its
models_global.spice: the threshold's constant over sqrt(W L), the resistor body's over sqrt(W L),
and the PNP's saturation-current term of the W3p40 device. The draw is then read at code 16 as the
production test does (X16 plus the first-cycle offset of the fixed-point runs), trimmed by
python/skaref/trim.py, and counted when its in-service vref lies within 1.170 V +- 4 mV. A draw whose
reading lies beyond the trim's reach is counted out.

## Block runs at each corner

| parameter | run |
|---|---|
| X16(T), X16(vbat), the 32 taps, sensitivities, EA offset gain | the circuit of benches/core.sp with operating points from the bench (reltol 1e-6) |
| core noise spectrum | `.noise` of v(vcore) in the same run, 0.1 Hz to 10 MHz |
| s, c, first-cycle offset, hold drift, window length | two whole-macro runs at code 16 by the two-run method (python/skaref/inservice.py) |
| capacitance of vref | AC run of every capacitor on vref in the netlist, with the benches' 1 pF gate |

## What the model leaves out

- The mismatch of the PNPs' beta, of the resistors' heads and of the bias. The draws move X16 only,
  so tap mismatch and the fixed point do not vary from draw to draw.
- The supply and temperature terms are separable: X16 over temperature is taken at the corner's
  supply and X16 over vbat at the corner's temperature.
- c/s is taken at code 16 and the corner's supply, and serves every code and vbat. The guard's
  offset and with it c changes with vbat, which is the largest part of vref_err_mv.
- X_w is the core's DC output. The core settles within the settle bench's 0.5 mV by the window.
