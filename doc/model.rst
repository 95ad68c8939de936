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

Each lag L is a single pole :math:`1/(1 + s\tau)`, with
:math:`\tau = C_{node} n_F V_T / I_{node}` for an array node and
:math:`C_{node} / g_m` for a MOS node. L_u (u level shift) and the input and
output nodes lie outside the loop. L_y (y level shift and the follower node
k) and L_r (x replica, its cascode and mirror, and the level shift of the
replica) lie inside it and raise Q as f0 grows.

Noise is the shot noise 2 q I_b of every branch, injected at its node and
carried to the output by the same equations, then referred to the input by
the DC gain. Branches of the DAC copies carry a flicker term with a corner
frequency as a parameter.

2 Parameters
============

Every parameter is taken at the corner and code of the run from three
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
     - units bench: one npn13G2 at I/288, X/288 and kX/288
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

Node pairs that move together (a level-shift diode and the node it lifts,
the follower) are left out of each other's capacitance. A capacitance
between the same net of the two halves is counted twice.

3 Figures
=========

The bench ``model`` prints the model's f-3dB, DC gain, peaking, f0, Q and
noise (1 kHz to 1 MHz), and the whole filter's AC at the same corner and
code, and its row holds f3db_err_pct (model less transistors, over
transistors) within the specification's 3 %. The record of every code at
every corner is ``doc/model_sweep.md``, written by ``make model-sweep``.
