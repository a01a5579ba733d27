Device fits
===========

The device study fits the subthreshold current equation of the forward body bias paper (A Highly Sensitive and Ultra Low-Power Forward Body Biasing Circuit to Overcome Severe PVT Variations and Extreme Voltage Scaling, section 2.1, eq. 1) to every device type and size of the generator's references and second stages. The cells' own devices are those of inv_8 (pfet_01v8_hvt 1/0.15 um and nfet_01v8 0.65/0.15 um), which are also the sensing devices. The other sizes of the library cells are not fitted. From the fits it recomputes V_thp0 and V_thn0 (eq. 10 and its NBB counterpart) and predicts the mean bias (eq. 11 and 12). ridgebias/devices.py holds the study, decks/device_iv.sp the sweep deck, and ``ridge-bias devices`` writes build/report/devices.md and devices.json. reports/devices.md holds the figures of one run.

Sweeps
------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Plays
   * - pfet_01v8_hvt
     - 1/0.15
     - PBB M_A2, the cells' PMOS
   * - nfet_01v8
     - 0.42/20
     - PBB M_B2
   * - nfet_01v8
     - 0.65/0.15
     - NBB M_A2, the cells' NMOS
   * - pfet_01v8_lvt
     - 1/8
     - NBB M_B2
   * - pfet_01v8
     - 1/0.15
     - PBB M_A1 and M_B1
   * - nfet_01v8
     - 1/0.15
     - NBB M_A1 and M_B1

The buffers' devices are not fitted, because no prediction uses them.

Each deck holds one device at one temperature (-15, 5, 25, 50 and 75 C) in 13 copies side by side, one for each bias: VDS of 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.60 and 0.80 V at VBS = 0, and forward body biases of 0.1, 0.2, 0.3 and 0.4 V at VDS = 0.80 V. Forward bias is not applied at the lower drain voltages, where the drain junction itself would then be forward-biased. The gate is swept from -0.8 V to 0.8 V in 5 mV steps. Voltages and currents are in the device's own sense, so a PMOS sweep reads VSG, VSD and the body below the source. Every device carries the junction area and perimeter of its width (doc/generator.rst, Sizes), so its drain junction leaks as the kit's diode model says, from about 2e-18 A at -15 C to 2e-13 A at 75 C for W = 1 um. Every device deck runs at gmin = 1e-18 S and abstol = 1e-22 A. The least current that a sweep reads is about 1.2e-18 A, and the study fails a sweep whose least current lies within a thousand times its abstol. At the default abstol of 1 pA a sweep of pfet_01v8_hvt at 5 C read 1.0% to 1.1% below separate operating points at gate voltages below 0.34 V, and tests/test_junctions.py holds the two within 0.1%.

Fit
---

Eq. 1 is fitted with lmfit to each bias of a device, jointly over -15, 25 and 75 C:

.. math::

   I_D = I_0(T)\, e^{(V_{GS} - V_{th}(T)) / (m v_T)} \left(1 - e^{-V_{DS}/v_T}\right), \quad
   I_0(T) = I_u \frac{W}{L} \left(\frac{T}{T_{25}}\right)^k, \quad V_{th}(T) = V_{th,25} + \alpha (T - T_{25})

with v_T = kT/q at each point's own temperature and m constant. I0 and Vth can't be told apart from subthreshold currents, because a change of I0 is the same curve as a change of Vth by m v_T ln of its ratio. I0 at 25 C is therefore fixed at I_u = 100 nA times W/L, which makes each fitted Vth a constant-current threshold. Every prediction below uses I0 and Vth of the same fits, so the choice of I_u cancels. Each temperature's curve weighs the same in the fit whatever the width of its window, because the window at -15 C is often a third to a half as wide as at 75 C (70 mV against 190 mV for pfet_01v8_hvt at 1/0.15 um).

The drain and body terms of eq. 1 sit in each bias's own threshold. The drain coefficient eta and the body coefficient gamma are then fitted by lmfit as the slopes of the 25 C thresholds, Vth = Vth0 - eta VDS - gamma VBS, over all 13 biases. The report gives them with their standard errors. Predictions take each threshold at its own operating drain voltage by interpolating between the swept drain voltages, because the drain shift of these short devices is not linear in VDS. For pfet_01v8_hvt at 1/0.15 um the fitted threshold falls by 2.0 mV from 0.05 V to 0.10 V and by 18.7 mV from 0.40 V to 0.80 V (reports/devices.md).

Window
~~~~~~

A point enters the fit when its current is at least a hundred times the curve's leakage floor (its least current over the sweep) and at least 1e-15 A, and its local slope, d log10 I / dVGS, lies within 3% of the steepest slope among such points. The window is the unbroken run of such points around the steepest one. A curve fails when the window holds fewer than five points or reaches either end of the sweep. The fitted current is the drain current less the floor, which is the drain junction's. The report states every window with its floor and least swing.

The three limits were measured. At ten times the floor the junction still carried up to 10% of the current at the lower end of the window, twice the bound on unseen points. ngspice reads a drain current in steps of 4.3e-19 A (2^-61 of the larger branch currents that it sums), which near 1e-17 A moves the local slope by up to 10% from one point to the next, so a noise spike could be taken for the steepest point. With a band of 5% the windows reached moderate inversion, and the fits missed their own temperatures by up to 9% (nfet_01v8 0.42/20 at VDS = 0.8 V and VBS = 0.2 V). With the three limits above, the worst error on the fitted temperatures is 4.6% and on the unseen ones 3.5%.

Unseen temperatures
~~~~~~~~~~~~~~~~~~~

The curves at 5 C and 50 C are never given to a fit. The worst relative error of the fitted current inside each bias's window at those temperatures is the device's unseen error, held to the specification's 5% on points that the fit never saw. A device that misses is listed by name with its error and is not used for a prediction.

V_thp0 and V_thn0
-----------------

At the transition V_N2 = VDD/2, so M_A2 and M_B2 both sit at a drain voltage of VDD/2 and the factors (1 - e^(-V_DS/v_T)) of eq. 7 cancel. Equating the two subthreshold currents with each threshold taken at VDS = VDD/2 gives

.. math::

   V_{thp0} = V_{DD} - V_{N1} + \frac{m_p}{m_n} V_{thn} + m_p v_T \ln\frac{I_{0p}}{mul_n I_{0n}}

   V_{thn0} = V_{N1} + \frac{m_n}{m_p} V_{thp} + m_n v_T \ln\frac{I_{0n}}{mul_p I_{0p}}

where the first holds M_A2's and M_B2's values of the PBB generator and the second those of the NBB generator (its M_B2 is the PMOS). V_N1 is the simulated reference of the unloaded generator at that supply and temperature. The bias is applied when the sensing threshold lies at or above its V_th0.

The typical generator is swept from 0.10 V to 0.80 V in 2 mV steps at each of the five temperatures. At the supply where its V_N2 crosses VDD/2, V_th0 less the sensing device's own fitted threshold is the transition error, which the macro's specification holds to 1 mV. Where V_N2 does not cross VDD/2 inside the sweep (the PBB generator at 75 C, whose V_N2 stays above VDD/2 down to 0.10 V), V_th0 is taken at the end of the sweep nearest a crossing, and the difference counts as an error only when it puts the threshold on the other side from the typical generator.

The report also gives the channel and the junction current of M_A2 and of one copy of M_B2 at each transition, read from their own sweeps at the operating point, and M_B2's channel current from its own fit beside the simulated one. The junction current is the sweep's least current at that drain voltage. At 25 C the channels carry 16 times (PBB) and 614 times (NBB) their junctions, and M_B2's fitted channel current lies within 1.4% of the simulated one.

Mean bias and sensitivity
-------------------------

Let V be the sensing threshold, normal with mean mu and spread sigma. The loaded generator's forward bias is V_on when V >= V_th0 and V_off otherwise, where V_on and V_off are the loaded outputs with the second stage forced (N2 tied to ground or VDD). The loaded levels replace the full rail of eq. 11, because the buffer must stop short of VDD to keep the cells' levels. Then

.. math::

   \mu_{V_{BS}} = V_{off} + (V_{on} - V_{off})\,\tfrac12 \operatorname{erfc}\frac{V_{th0} - \mu}{\sqrt2\,\sigma}, \qquad
   \frac{\partial \mu_{V_{BS}}}{\partial \mu} = \frac{V_{on} - V_{off}}{\sqrt{2\pi}\,\sigma}\, e^{-(V_{th0}-\mu)^2 / (2\sigma^2)}

The derivative is the sensitivity. Eq. 13 of the paper puts the square outside the exponent's fraction, with a positive sign. The expressions above are used.

The NBB's buffer 1 passes its second stage's decision only while the PBB applies its bias (doc/generator.rst), so the NBB's mean takes eq. 12's share times eq. 11's at the same supply and temperature, the two deciding thresholds taken as independent: V_off + (V_on - V_off) p_N p_P. An NBB grid point is judged as a share of V_on - V_off only where both thresholds lie at least four spreads from their V_th0. tests/test_devices.py holds a point where the PBB's threshold sits on its V_th0 to half the NBB's share, and one where the PBB has withdrawn to none.

Delay and leakage
~~~~~~~~~~~~~~~~~

Every delay and leakage expression of the Appendix is an average of e^(cV) switched at V_th0. For a normal V,

.. math::

   E\left[e^{cV} \mathbf 1_{V < V_{th0}}\right] = e^{c\mu + c^2\sigma^2/2}\, \Phi\!\left(\frac{V_{th0} - \mu - c\sigma^2}{\sigma}\right)

which follows by completing the square in the exponent. With t_d = D_0 e^((V - gamma V_BS) / (m v_T)) (eq. 19) and a = 1/(m v_T),

.. math::

   E[t_d^n] = D_0^n e^{n a \mu + n^2 a^2 \sigma^2 / 2}\, f_{Dn}, \qquad
   f_{Dn} = e^{-n a \gamma V_{off}}\, \Phi(z_n) + e^{-n a \gamma V_{on}} \left(1 - \Phi(z_n)\right), \quad
   z_n = \frac{V_{th0} - \mu - n a \sigma^2}{\sigma}

so the mean delay is mu_ZBB f_D1 with mu_ZBB = D_0 e^(a mu + a^2 sigma^2 / 2), and its variance is mu_ZBB^2 (e^(a^2 sigma^2) f_D2 - f_D1^2). The leakage factor of eq. 16 takes c = -a in the same way, f_E = e^(a gamma V_off) Phi(z_E) + e^(a gamma V_on) (1 - Phi(z_E)) with z_E = (V_th0 - mu + a sigma^2) / sigma. These replace eq. 18, 20 and 22 as printed, whose erf arguments divide by sqrt(2) sigma^2, whose bias factor in eq. 18 lacks gamma, whose prefactor in eq. 20 adds sigma^2 / (m v_T), and whose variance in eq. 22 drops the factor e^(a^2 sigma^2), so that it would vanish at zero bias. tests/test_devices.py checks each expression against a numerical integral over a normal threshold at three offsets from V_th0, within 1%.

Threshold spread
~~~~~~~~~~~~~~~~

The device study's spread is the mismatch of the sensing stage, and the Monte Carlo (doc/montecarlo.rst) draws the process die. One deck of the kit's ``tt_mm`` section (seed 1000) holds 40 copies of a device at 25 C and VDS = 0.20 V. Each copy's threshold is fitted with m and I0 of the typical fit, and sigma is their sample deviation. A network's spread combines its M_A2 and its M_B2, whose threshold enters V_th0 weighted by m_A2/m_B2 and whose copies in parallel average their mismatch. The same spread is used at every temperature.

Judged figures
--------------

The side of V_th0 is judged at every grid point of the library supplies (0.30 V to 0.80 V) and temperatures (-15, 25 and 75 C): eq. 11 and the typical loaded generator must put the bias on the same side of the middle of V_on and V_off. Where the sensing threshold lies at least four spreads from V_th0 the spread moves the prediction by less than 3.2e-5 of V_on - V_off, so the prediction is also compared there with the typical loaded output, as a share of V_on - V_off. Where the spread matters, at the PBB transition at 25 C, a second simulation stands in for the mean: the typical loaded generator with a source in series with M_A2's gate, swept by 0.12 V each way and averaged over the same normal spread. Its mean is compared with eq. 11 as a share of V_on - V_off, and its slope, differenced 2 mV each way, with the sensitivity. The specification's 0.05 V applies to the sampled mean of the Monte Carlo (doc/montecarlo.rst).

``ridge-bias bench-devices`` prints these figures for the ``devices`` bench of signoff/fbb_gen.toml. It runs the study again, reading each deck from the cache where ``ridge-bias ci`` ran it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source of the limit
   * - unseen error of each device
     - 5%
     - the specification, on points that the fit never saw
   * - PBB and NBB transition error
     - 1 mV
     - the macro's specification
   * - grid points on the wrong side of V_th0
     - none
     - the macro's specification
   * - mean bias away from the transition, as a share of V_on - V_off
     - 5%
     - the macro's specification
   * - mean bias at the 25 C PBB transition against the averaged generator, as a share of V_on - V_off
     - 5%
     - the macro's specification
   * - M_B2's channel current from its fit against the simulated one at the 25 C transitions
     - 25%
     - a factor of 2 must fail
   * - sensitivity against the second simulation
     - 20%
     - a factor of 2 or a lost sqrt(2) must fail

Two planted faults are [[fault]] entries of signoff/fbb_gen.toml. erf in place of erfc fails ``pbb_mean_bias``, because the prediction then gives V_off - (V_on - V_off)/2 below the transition and V_off + (V_on - V_off)/2 above it, an error of half the swing. A thermal voltage frozen at 25 C fails ``unseen_pfet_01v8_hvt_1x0p15``, because one m can then no longer follow the swing over temperature.

Junctions at the transition
---------------------------

At each transition eq. 10 balances the channel currents of M_A2 and M_B2, while the generator balances their drain currents, junctions included. The two agree where the channels carry far more than the junctions. The transitions of the committed report (reports/devices.md) are listed below with the lesser of the two ratios and the transition error.

.. list-table::
   :header-rows: 1

   * - Network
     - Temperature (C)
     - Transition (V)
     - Least channel over junction
     - Error (mV)
   * - PBB
     - -15, 5, 25
     - 0.616, 0.539, 0.448
     - 349, 73, 16
     - -0.11, -0.15, -0.48
   * - PBB
     - 50
     - 0.288
     - 3.0
     - -3.59
   * - PBB
     - 75
     - none from 0.10 V
     -
     - withdrawn on both sides
   * - NBB
     - -15 to 50
     - 0.443 to 0.452
     - 211 or more
     - -0.09 to +0.27
   * - NBB
     - 75
     - 0.452
     - 81
     - -1.21

At 50 C the PBB transition has fallen to 0.288 V, where M_A2's junction carries a third of its channel current, and eq. 10 places V_thp0 3.6 mV low. At 75 C the NBB error of 1.2 mV is of the size that the fit's own error gives (a 4% current error moves a threshold by m v_T ln 1.04, 1.7 mV at 75 C). Both rows stand in signoff/pending with these values.
