=================================
Adcurra device study
=================================

1 Design
========

One n and one p finFET of each flavour (nfin = 1, L = 20 nm, the length of
every device of the kit cells) is simulated with the kit's TT model card and
the BSIM-CMG OSDI model at the supply and temperature of the kit Liberty
header (0.7 V, 25 C). The device names come from the adapter's flavour table
(``kit.FLAVOURS``), and a model card that does not define them is refused.
The p device has its source and body at ground with negative gate and drain
voltages, and all of its figures are given as magnitudes.

Each device has three runs, each built from its own deck template in
``adcurra/decks``, as listed below.

================= ======================================================= ==============================
deck              run                                                     result
================= ======================================================= ==============================
``device_iv.sp``  nested ``dc`` sweep of Vgs and Vds, 0 to VDD, 10 mV     Id on a 71 by 71 grid
``device_cv.sp``  gate ramped from -30 mV to VDD + 30 mV, held and        Cgg for a rising and a falling
                  ramped back, in 1 ns and 0.25 ns a ramp (two            gate
                  instances), drain and source at 0
``device_ac.sp``  100 MHz small-signal run at each Vgs, Vds = 0           Cgg
================= ======================================================= ==============================

The charge runs follow the cell charge runs of ``doc/method.rst`` section 4.3.
Samples near a turn read the gate current while it settles to the new slope,
so the ramps run three sweep steps (30 mV) past each end of the 0 to VDD axis
and pause at the top. The fast instance rises in 0.25 ns, is held at the top
for eight of its 3.29 ps time steps (26.3 ps), falls in 0.25 ns and then rests
at -30 mV until the run ends at 2.105 ns. The slow instance rises and falls in
1 ns each and is held at the top four times as long (105.3 ps), so that it is
the fast ramp stretched four times in time. The p device is given the same
ramps with the sign reversed (30 mV down to -0.73 V). The two gate currents
are subtracted at equal voltages, which cancels the gate tunnelling current,
and a result is refused unless the rate-difference signal is at least 100
times the current tolerance.

2 Square-law fit
================

The fit takes the square law of CMOS Inverter Switching Characteristic
(section "Fall time") with channel-length modulation,

.. code-block:: text

   Id = beta/2 (Vgs - Vt)^2 (1 + lambda Vds)      for Vds >= Vgs - Vt

and fits it in saturation in three steps.

1. A straight line of sqrt(Id) against Vgs at Vds = VDD, over Vgs from 0.40
   to 0.70 VDD (0.28 to 0.49 V), gives Vt and the slope.
2. A straight line of Id against Vds at Vgs = VDD, over Vds from 0.90 to
   1.00 VDD (0.63 to 0.70 V), gives lambda as its slope over its intercept.
3. beta is twice the squared slope of step 1 divided by (1 + lambda VDD).

The residual of each step is the largest difference of its line from the
sweep over the largest current of the window. A fit fails with a named error
when a window reaches past the sweep, holds fewer than 5 points, or is empty,
when the Vgs window starts at or below the fitted Vt, and when the Vds window
starts below VDD - Vt, the square law's own saturation edge at Vgs = VDD.

The Vgs window sits low because sqrt(Id) bends down at high Vgs, so Vt moves
with the window (section 4). A window reaching VDD puts Vt of the SL n device
below zero, where the closed-form derivations do not hold.

Two forms of the equivalent resistance are given. Req simple is
1/(beta (VDD - Vt)), from CMOS Inverter Switching Characteristic, section
"RC models". Req averaged is the mean of VDD/I at the two ends of the swing
from VDD to VDD/2 with lambda, from CMOS Inverter: Dynamic Behavior (Performance),
section "(Dis)charge Time and Equivalent R_on", with the saturation current
IDSAT = beta/2 (VDD - Vt)^2 of the fit.

3 Closed-form times
===================

The closed-form times of INVx2 take a step input and C_L equal to the load of
the kit grid alone. The derivations of CMOS Inverter Switching Characteristic
(sections "Fall time", "Rise time" and "t_PHL and t_PLH") give the times below,
with tau = C_L / (beta (VDD - Vt)).

============ ========== =====================================================================
time         device     formula
============ ========== =====================================================================
t_FALL       n          tau (2 (Vt - 0.1 VDD) / (VDD - Vt) + ln((19 VDD - 20 Vt) / VDD))
t_RISE       p          the same with the p device
t_PHL        n          tau (2 Vt / (VDD - Vt) + ln((3 VDD - 4 Vt) / VDD))
t_PLH        p          the same with the p device
0.69 Req CL  n and p    each form of Req
============ ========== =====================================================================

t_FALL and t_RISE are refused unless 0.1 VDD <= Vt < 0.9 VDD, and t_PHL and
t_PLH unless 0 <= Vt < 0.5 VDD, the ranges in which their derivations hold.
beta is scaled by the fins of the pull-down or pull-up path, read from the kit
netlist (6 and 6 for INVx2 of each flavour, two devices of 3 fins each). The
measured figures beside them are those of the current-source model and of a
transistor-level run of the kit netlist, each driven by a straight ramp at the
fastest slew of the grid (5 ps) into the same load.

4 Results
=========

The figures below come from ``python -m adcurra report`` at commit
a38cc54b5852 on 2026-12-19 (configuration 7d474c3d2bff, the embedded release,
corner tt). The fitted parameters of each device are listed first.

========= =========== =============== ======= ============ ============ ============ ========== ========== ===========
flavour   device      beta (uA/V^2)   Vt (V)  lambda (1/V) Req simple   Req averaged residual,  residual,  square law
                                                           (kOhm)       (kOhm)       sqrt(Id)   output     at VDD over
                                                                                                slope      the sweep
========= =========== =============== ======= ============ ============ ============ ========== ========== ===========
R         nmos_rvt    395.5           0.250   0.208        5.62         11.73        1.14 %     0.01 %     1.277
R         pmos_rvt    226.6           0.235   0.607        9.50         15.94        2.53 %     0.02 %     1.094
L         nmos_lvt    384.7           0.180   0.228        5.00         8.91         3.84 %     0.02 %     1.393
L         pmos_lvt    248.7           0.184   0.683        7.79         11.41        0.84 %     0.03 %     1.258
SL        nmos_slvt   301.8           0.088   0.252        5.42         8.11         3.57 %     0.02 %     1.353
SL        pmos_slvt   229.9           0.115   0.745        7.44         9.38         2.34 %     0.03 %     1.336
========= =========== =============== ======= ============ ============ ============ ========== ========== ===========

The last column is the fitted square law at Vgs = Vds = VDD over the swept
current there. The line fitted near threshold overstates the current at full
gate drive by 9 to 39 %.

Vt of the same sweeps over other windows of Vgs is given in the next table.

========= =========== ================ ================ ================ ================
flavour   device      0.30 to 0.60 VDD 0.40 to 0.70 VDD 0.50 to 0.80 VDD 0.50 to 1.00 VDD
========= =========== ================ ================ ================ ================
R         nmos_rvt    fails (starts    0.250 V          0.249 V          0.223 V
                      below Vt)
R         pmos_rvt    0.208 V          0.235 V          0.244 V          0.229 V
L         nmos_lvt    0.182 V          0.180 V          0.148 V          0.103 V
L         pmos_lvt    0.173 V          0.184 V          0.175 V          0.141 V
SL        nmos_slvt   0.118 V          0.088 V          0.036 V          -0.030 V
SL        pmos_slvt   0.122 V          0.115 V          0.084 V          0.024 V
========= =========== ================ ================ ================ ================

Cgg of the charge runs (the mean of the rising and falling ramps) lies within
0.02 % of the largest Cgg from the AC run over the whole Vgs axis for every
device. At Vgs = VDD/2 it is 42.8, 48.2, 52.1, 54.5, 57.1 and 58.7 aF for
nmos_rvt, pmos_rvt, nmos_lvt, pmos_lvt, nmos_slvt and pmos_slvt.

The closed-form times over the direct run are given next, at the smallest and
the largest load of the grid (1.44 and 92.16 fF). The model's delay and slew
lie within 0.3 % of the direct run at every load of every flavour.

============================ ================ ================ ================
estimate over direct run     R                L                SL
============================ ================ ================ ================
t_PHL                        0.37 to 0.84     0.35 to 0.78     0.38 to 0.84
0.69 Req CL simple, fall     0.16 to 0.37     0.18 to 0.40     0.22 to 0.48
0.69 Req CL averaged, fall   0.34 to 0.77     0.31 to 0.70     0.33 to 0.72
t_FALL                       0.70 to 0.88     0.65 to 0.84     0.70 to 0.94
t_PLH                        0.55 to 1.16     0.49 to 1.05     0.49 to 1.03
0.69 Req CL simple, rise     0.25 to 0.53     0.25 to 0.52     0.27 to 0.57
0.69 Req CL averaged, rise   0.42 to 0.89     0.36 to 0.77     0.34 to 0.72
t_RISE                       0.91 to 1.14     0.82 to 1.05     0.81 to 1.06
============================ ================ ================ ================

Each entry runs from the ratio at 1.44 fF to the ratio at 92.16 fF, and every
ratio rises with the load in between. The direct delays at the two ends are
5.68 and 160.7 ps (R, output falling) and 6.34 and 190.7 ps (R, output
rising).

5 Reading the ratios
====================

Every closed-form delay is far from the direct run at the smallest loads. At
1.44 fF, t_PHL and t_PLH are 0.35 to 0.55 times the direct delay, and
0.69 Req CL with the simple Req is 0.16 to 0.27 times it. C_L there is
the grid load alone, while the direct run also charges the cell's own output
and Miller capacitance and is driven by a 5 ps ramp, not a step.

At 92.16 fF the ratios settle. t_PLH and t_RISE are 1.03 to 1.16 times the
direct run on every flavour, t_FALL is 0.84 to 0.94 times it and t_PHL 0.78
to 0.84 times. The n device's square law overstates its current at full drive
by 28 to 39 % (section 4), more than the p device's on R and L, and the
output-falling estimates read lower. The averaged Req reads 0.70 to 0.89
times the direct delay, and the simple Req about half of it or less (0.37 to
0.57), because 1/(beta (VDD - Vt)) is the resistance of the device at small
Vds, the lowest along the swing. None of these figures is tuned, and none is
gated.

6 Tests
=======

Each figure of the study is compared with a second simulation of the R devices
where one is practical, and otherwise with a number worked out in the test
from its formula or from synthetic data. The comparisons are listed in the
table below, with their tolerances and tests.

================================= ================================================= ==============================================
figure                            compared with                                     test
================================= ================================================= ==============================================
Id of the sweep                   an ``op`` run at Vgs = 0.37 V and Vds = 0.52 V,   ``test_sweep_point_matches_an_operating_point``
                                  within 0.1 %
Vt, beta and lambda               lines through ``op`` runs at the two ends of      ``test_fit_matches_lines_through_operating_points``
                                  each fit window, within 15 mV, 10 % and 1 %
square law at VDD over the sweep  an ``op`` run at Vgs = Vds = VDD, within 0.1 %    ``test_fit_matches_lines_through_operating_points``
Cgg of the charge runs and of     each other at Vgs = 0.35 V within 5 %, and at     ``test_charge_run_matches_ac_at_one_bias``,
the AC run                        every Vgs within 1 %, rise and fall apart and     ``test_charge_runs_give_positive_cgg_along_the_axis``
                                  positive on the p device
fit, residuals and window limits  synthetic square-law data fitted back within      ``test_fit_returns_the_square_law``,
                                  1 %, a point raised at either end of a window,    ``test_residual_follows_the_worst_point``,
                                  a window just inside and just past each limit     ``test_fit_window_limits``,
                                                                                    ``test_beta_window_starting_exactly_at_vt_fails``
Req simple and Req averaged       numbers worked from each formula, n and p apart   ``test_req_simple_worked_from_the_formula``,
                                                                                    ``test_req_averaged_worked_from_the_formula``
t_FALL, t_RISE, t_PHL, t_PLH      numbers worked from each formula, n and p apart   ``test_transition_time_worked_from_the_formula``,
and 0.69 Req CL                                                                     ``test_propagation_delay_worked_from_the_formula``,
                                                                                    ``test_rc_delay_worked_from_the_formula``,
                                                                                    ``test_rc_delay_of_req_simple_worked_exactly``,
                                                                                    ``test_output_fall_takes_the_n_device_and_rise_the_p_device``
fins of INVx2                     the kit netlist, 6 and 6                          ``test_fins_of_the_kit_inverter``
ratios and their statements       worked ratios and sentences                       ``tests/test_report.py``
================================= ================================================= ==============================================

The lines through two ``op`` runs are secants, while the fit is a least-squares
line over every point of its window, so the test holds Vt and beta only to
15 mV and 10 %. The tests with ``op`` and AC runs are in
``tests/test_device_runs.py``, the last test of the closed-form times is in
``tests/test_report.py`` and the other tests are in ``tests/test_devices.py``.

The device runs of the R flavour and the report of INVx2_R run in CI (the
``devices`` key of ``config/ci.toml``). L and SL run in ``make lib``.
