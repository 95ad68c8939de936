===================
virbiq filter model
===================

1 Equations
===========

Each half is modelled as the log-domain state-variable biquad in its
linear currents, with the losses and lags of the circuit added. The input
current reaches the state u through the input node, and the output is the
state y through the output node.

.. math::

   \tau_x \frac{dx}{dt} = L_u\,u - L_y\,y - \lambda_x x, \qquad
   \tau_y \frac{dy}{dt} = L_r\,x - (k + \lambda_y)\,y

The time constants are :math:`\tau_x = C_x n_F V_T / I` and
:math:`\tau_y = C_y n_F V_T / I`, so a spread between the two state
capacitances moves Q and leaves f0. The base current of the two readouts on
x (k X / beta each) unbalances the integrator at DC as well as loading it,
which gives :math:`\lambda_x = 4 k X / (\beta I) + n_F V_T / (k V_A)`. The
output array's base current on y and the damping sink's collector
conductance give :math:`\lambda_y = 2 X / (\beta I) + k n_F V_T / V_A`. The
DC gain is therefore :math:`1 / (1 + \lambda_x (k + \lambda_y))`, which falls
as 1/code.

The loop's own terms are fitted to its admittances at the state nodes,
measured on the extracted integrators with their neighbours in place (the
loop bench, section 2). With :math:`Y_{ab}` the current that node a
gives to the circuit per volt at node b, :math:`G_{ab}` its value at DC
(:math:`G_{yx} = -Y_{yx}(0)`, since INT2's source drives y up) and C its
imaginary part over omega, each read at DC and at the estimate
:math:`f_0 = \sqrt{G_{xy} G_{yx} / (C_{xx} C_{yy})} / 2\pi`, the state
factors become

.. math::

   \tau_x = \frac{C_{xx}}{k G_{xy}}, \quad
   \lambda_x = \frac{G_{xx}}{k G_{xy}}, \quad
   b_x = \frac{G_{xx} - \mathrm{Re}\,Y_{xx}(f_0)}{\omega_0^2 k G_{xy}}, \quad
   \tau_y = \frac{k C_{yy}}{G_{yx}}, \quad
   \lambda_y = \frac{k G_{yy}}{G_{yx}} - k

and the x factor is :math:`b_x s^2 + \tau_x s + \lambda_x`. The
conductance at x falls with the square of frequency (from 2.0 uS at DC to
0.8 uS at 400 kHz at tt and code 12), which raises Q as f0 grows. C_xx and
C_yy hold every device and wire on the node as the extracted netlist gives
it. G_xy and G_yx are the DC transconductances of INT1's sink and INT2's
source.

The paths from y into INT1's sink (level shift, follower and the k node)
and from x into INT2's source (replica chain and level shift) hold their
gain up to f0 and lag in phase alone, so each is a delay T, taken from the
phase of its admittance at f0 and written as the first-order all-pass
:math:`(1 - sT/2)/(1 + sT/2)`. The model's f0 and Q are those of the
loop's pole pair nearest the origin, delays included.

Outside the loop each lag is a single pole
:math:`1/(1 + s\tau)`, with :math:`\tau = C_{node} n_F V_T / I_{node}` for
an array node and :math:`C_{node} / g_m` for a MOS node: the input node,
the u level shift into INT1's source and the output collector node with the
bench load. The netlist estimates of the two lags inside the loop and of
C_x, C_y, lambda_x and lambda_y above are kept for a run without the loop
bench.

Noise is the shot noise 2 q I_b of every branch, injected at its node and
carried to the output by the same equations, then referred to the input by
the DC gain. Branches of the DAC copies carry a flicker term, so their
density is :math:`2 q I (1 + f_c / f)`. The corner f_c is the 1/f
coefficient of one copy of I, reference included, over its shot noise:
:math:`f_c = f_1 (S(f_1) - S(f_2)) / 2 q I`, with S read at 10 Hz and
1 MHz by the flicker bench.

2 Parameters
============

Every parameter is taken at the corner and code of the run from five
block benches in ``benches/model/`` and from the netlists of the blocks, as
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Meaning
     - Source
   * - I, X, k
     - tuning current, class-A bias, damping I_EQ/I_LQ
     - tuning bench: bias, DAC and QFB with their loads held at the node levels
   * - beta, V_A, n_F V_T
     - readout and output array beta, Early voltage, junction slope
     - units bench: one npn13G2 at I/232 and kX/232 (the core's arrays) and X/288 (LOG and OUT)
   * - C_be, C_bc, C_cs
     - junction capacitance of one unit at each density
     - units bench, 1 MHz AC drive of base and substrate
   * - g_m, C of the cascode and mirror nodes
     - the replica chain and the output cascode
     - units bench, one MOS of each kind at its current
   * - C per cap_cmim unit
     - state capacitors at the corner
     - units bench, one unit of each drawn size
   * - C_x, C_y and the lag-node C
     - sum over every device and wire on the node
     - extracted INT1 and INT2 and the schematics of the other blocks,
       read by ``model/netlist.py``
   * - tau_x, tau_y, lambda_x, lambda_y, b_x, T_r, T_y
     - state factors and the delays of the two paths in the loop
     - loop bench: the whole core with extracted INT1 and INT2, each state
       node driven in turn while the other and u are held at AC ground by
       1 F, swept from 1 kHz to 10 MHz
   * - f_c
     - flicker corner of the DAC's copies of I
     - flicker bench: bias and DAC, noise of the copy into the y level
       shift with Sparse, 10 Hz to 1 MHz

Node pairs that move together (a level-shift diode and the node it lifts,
the follower) are left out of each other's capacitance. A capacitance
between the same net of the two halves is counted twice.

3 Figures
=========

The bench ``model`` prints the model's f-3dB, DC gain, peaking, f0, Q,
noise (1 kHz to 1 MHz) and flicker corner (flicker_corner_hz), and the
whole filter's AC at the same corner and
code, and its row holds f3db_err_pct (model less transistors, over
transistors) within the specification's 3 %. The record of every code at
every corner is ``doc/model_sweep.md``, written by ``make model-sweep``.

Two differences from the transistors remain outside that row. The
model's DC gain reads 0.0 to 0.16 dB below the transistors' at codes 4
to 31 and 0.5 to 0.6 dB below at code 1 (model sweep, revision 8d02e6c,
against the extracted core). The noise of the DAC's copy has a hump
between 10 and 300 kHz, about 2.6 times the 1 MHz floor at 100 kHz, which
a 1/f corner and shot noise do not describe.
