Model records
=============

These records are too long for CI and run on the real-number model (``make records``). The model
takes its values from the block benches of the model bench at each corner (the front end's
sweeps and its free ramps at 27 °C, the ladder's taps and the oscillator's periods at -40, 27,
60 and 105 °C) and calibrates at 27 °C with the controller's own search. Between the bench
temperatures every value is taken on the cubic through them. The model bench itself holds the
model to the transistors at -40 and 105 °C (model_agreement) and at 60 °C (model_agreement_60).
Figures below are model figures, and every run of ``make records`` rewrites the tables and plots.

The tables and plots below were made before the sensing resistors entered the mismatch residual,
before res_b grew to 17 576 µm², and before the model's ramp capacitance was fitted at 27 °C
alone, with values at three bench temperatures and a parabola between them. They have not been
made again since, so they describe the earlier model and residual.

Transfer curve
--------------

Codes from -40 to 105 °C in 1 °C steps at each sign-off corner, each from the model's own 27 °C
calibration, and the error of every temperature after the two-point fit at -40 and 105 °C. The
bow is the worst error of the count before rounding (the pulse over the half period), fitted the
same way, which shows the curvature without the ±0.2 °C of rounding. The code steps column gives
the smallest and largest change of the code over 1 °C.

.. transfer curve

=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========
Corner   Trim  -40 °C   27 °C   105 °C   °C/LSB    Worst error  at °C     Bow °C    Code steps
=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========
tt       32    -157     0       183      0.4265    -0.574       -10       +0.307    2 to 3
slow     33    -202     -43     148      0.4143    -1.286       11        -1.132    2 to 3
fast     31    -96      57      230      0.4448    +1.411       60        +1.428    2 to 3
=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========

.. end

.. image:: transfer_curve.png

Resistor crossings
------------------

The same curve at the crossings ss_bcs and ff_wcs of benches/crossings.toml, where the res_o
coefficient follows the resistor corner by more than its trim spans (design review O7).

.. crossing curve

=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========
Corner   Trim  -40 °C   27 °C   105 °C   °C/LSB    Worst error  at °C     Bow °C    Code steps
=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========
ss_bcs   32    -97      57      233      0.4394    +0.985       57        +0.939    2 to 3
ff_wcs   32    -199     -41     143      0.4240    +0.442       77        -0.366    2 to 3
=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========

.. end

Calibration search
------------------

The nine conversions of the model's calibration at the typical corner: the offset before at
code 32, the six trials from bit 5 down, the offset after, and the first conversion. The bar is
the pulse, positive where channel B is early.

.. image:: calibration_search.png

Mismatch samples
----------------

The mismatch bench over 200 fixed-seed samples at the typical corner on the extracted core. The
offset before trim is in units of the fine trim. The offset after trim is the model's residual at
27 °C, and the residual is the worst of -40, 27 and 105 °C.

.. mismatch samples

==========================================  ==========
Figure                                      Value
==========================================  ==========
samples                                     200
offset before trim, widest (units)          +21.12
offset before trim, sigma (units)           7.37
offset after trim at 27 °C, widest (°C)     +0.187
residual over the range, worst (°C)         0.515
residual, mean (°C)                         0.182
samples over 0.5 °C                         2
==========================================  ==========

.. end

.. image:: mismatch_samples.png
