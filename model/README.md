# taphase model

`taphase.va` is a continuous-time Verilog-A model of the whole macro, written as the ring's equations
(the architecture document, section 2, "How the ring works"). It is compiled by OpenVAF into
`build/model/taphase.osdi` and runs in ngspice through OSDI. Its parameters are not kept in the
repository: `fit.tcl` measures them on the transistors at the corner you simulate, from the same
header and cell netlists that sign-off uses, and writes them as a model card. The defaults in the
source are a tt fit, so the module also runs alone.

The model uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and gets
them wrong.

## Running it

```
make model
tclsh model/fit.tcl HEADER NETLIST WORK ?-out FILE?
tclsh model/model_osc.tcl -card FILE -header HEADER ?-code N? ?-work DIR? ?-stop S? ?-cycles N?
```

HEADER holds the corner's models, `.temp` and `.param vdd` (in a command bench, `$SIGNOFF_HEADER`),
and NETLIST holds the cells: the stage as extracted from its layout, the agc, servos, DAC, comparator
and mid-supply cell (`$SIGNOFF_NETLIST`). `fit.tcl` writes its decks and logs into WORK, runs each with
`ngspice -b` on one thread, prints what it fitted, and writes the card `.model taphase_fit taphase
(...)` to WORK/taphase_fit.spice unless `-out` names another file. It exits 1 when a deck fails or a
figure is missing. At tt the seven decks take about two minutes on one core.

`model_osc.tcl` runs the model alone at one code, with en rising at 100 ns and the benches' electrodes
on the pins, and prints f_model_mhz (clk_osc's rising edges over the last 40 cycles, 6 us by default),
sensor_peak_ua (mean peak of the three electrode currents), startup_us, ring_swing_mv (a0 - b0) and
vagc0_v. 6 us take about 1 s; 200 us take about 16 s of ngspice.

To use the model in your own deck, load the OSDI file in the control section and include the card:

```
.include WORK/taphase_fit.spice
ndut vdda vssa en code6 code5 code4 code3 code2 code1 code0 iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc taphase_fit
.control
pre_osdi build/model/taphase.osdi
...
```

`make model-agree` fits the five corners and runs the model against the transistors at codes 0, 64 and
127 and at each corner's model code nearest 20 MHz, into `runs/model.md`.

## Ports

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | analog supply; vmid and the kick level follow it |
| en | in | analog level, logic threshold vdda/2; low holds the kick and the loop presets |
| code6 .. code0 | in | analog levels, logic threshold vdda/2 through a tanh of logic_width |
| iout_p0, iout_p1, iout_p2 | out | sensor currents into the external nodes, with the pin's own conductance, capacitance and DC servo |
| iout_n0, iout_n1, iout_n2 | out | their complements, with a leg to vdda/2 |
| clk_osc | out | rail-to-rail square wave through comp_rout |

The reference current is internal: iref_nom at iref_tnom, proportional to absolute temperature, as
the benches' source. The ring nodes are internal. Their figures can be saved as operating values:
ring0 (a0 - b0), agc0 to agc2 (the loop controls), sensor0 (stage 0's sensor current) and inbias
(I(nbias)), for example `save @ndut[ring0]`.

## Equations

The DAC gives the ring's tail current from the code bits b0 to b6:

    I(nbias) = iref (dac_base + sum of dac_wN bN) / dac_divisor

A law of the tail current is `X = X_ref (I(nbias)/inbias_ref)^X_exp`. Each of the three stages k,
with d = a(k) - b(k) and the next a node a(k+1), has:

- the main transconductor, Gm = gm_ref law, knee Vk = vk_ref law: o_fb = 2 Vk Gm tanh(d_fb/(2 Vk)) into
  b(k), and o_next = -gn_ratio 2 Vk Gm tanh(d_next/(2 Vk)) into a(k+1), where d_fb and d_next are d
  through one pole each, tau_fb and tau_next (laws);
- the a-node load gl, k Gm vgl tanh((a - vmid)/vgl) to vmid (k law), and the output conductance gon
  (law) of the o_next that drives the node;
- the node capacitances ca and cb (laws) to vssa, and the couplings c_ab (a to b of a stage), c_an (a to
  the next a) and c_bn (b to the next a);
- b's conductance to vmid, gb (law), which holds the b leg and the o_fb output;
- the aux, +2 vk_aux Gaux tanh(d_aux/(2 vk_aux)) into a(k+1), d_aux through tau_aux (law), with
  Gaux = aux_ratio Gm s and the share s = 1/(1 + exp((vagc - vmid - aux_mid)/aux_slope));
- the aux tail current 2 vk_aux Gaux through a high-pass of tau_feed_X into a(k), b(k) and a(k+1),
  scaled by feed_a, feed_b and feed_n;
- the sensor, Is = sensor_ratio iref tanh(d_s/(2 vk_sensor)), d_s through tau_sensor, with
  pin_gain Is into its pin (stage 1 drives pin 2 and stage 2 pin 1).

Loop k reads the sensor of stage k+1. Each half of its rectified current, (sqrt(Is^2 + det_round^2)
+- Is)/2, passes a pole of its own (tau_pos, tau_neg) and enters vagc(k) with the reference:

    I(vagc) = det_ref iref - det_pos pos - det_neg neg

vagc(k) carries agc_cr and agc_g to vkick, and agc_r in series with agc_ci, and the detector's current
fades within rail_margin of either rail. The a-node and pin servos are integrators of their node
against vmid, whose trim is the servo's limit times tanh of its state, so the trim rises at ki amperes
a volt-second about zero. The comparator gives clk_osc = vdda/2 (1 + tanh(2 comp_gain (a0 - b0)/vdda)).

While en is low, every tail is off, a0 is held at vkick = vmid + kick_ratio vdda, the other ring nodes
at vmid, and each loop's control, integrator and servo state at its preset, all through g_switch.

## Parameters and the benches that fit them

Every deck runs at code 64 unless named; the ring frequency is 20 MHz.

| parameters | deck | what is measured |
|---|---|---|
| vmid_ratio, kick_ratio, g_switch | bias | operating point of the mid-supply cell, and a kick switch pair on at vmid |
| dac_base, dac_w0 .. dac_w6 | bias | a unit copy of nbias at code 0 and at each single bit; the ring's diode has nine units |
| gm, gn_ratio, tau_next, tau_fb, k, ca, cb, c_ab, c_an, c_bn, gon, gb | stage | admittances at 100 kHz and 20 MHz at codes 0, 32, 64, 96 and 127 of three copies of the stage with its ring loads (the stage before it, an a-node servo's devices, the kick switches and the b leg), driven at a, at b with inn, and at o_next; each law is a power law through the five codes |
| aux_mid, aux_slope | stage | the aux's low-frequency gain at nine control levels, with the aux fully on and off |
| aux_ratio, tau_aux, feed_X, tau_feed_X | stage | at codes 0, 64 and 127, the change of the measured stage transfer with the aux near 40% of its tail, and vagc's admittance into a, b and o_next |
| vk (knee), vgl, vk_sensor, sensor_ratio, pin_gain, vk_aux, det_round | sweep | a staircase of a - b from -60 to 60 mV at codes 0, 64 and 127, with the aux off and fully on, and a detector on the sensor diodes |
| agc_r, agc_ci, agc_cr, agc_g | sweep | admittance of the detector's control node at 1 kHz, 1 MHz and 100 MHz |
| tau_sensor, g_pin, c_pin | sensor | the stage with its sensor loads as in the core, its pin on the electrode and on a short |
| det_pos, det_neg, tau_pos, tau_neg, det_ref | detector | mean, fundamental and second harmonic of the detector's current with a 30 and a 60 mV sine at 20 MHz on the loaded stage |
| a_servo_ki, a_servo_itrim, pin_servo_ki, pin_servo_itrim | servo | each servo's trim current after a 5 mV step (its ramp) and a 50 mV step (its limit) |
| comp_gain | comp | the comparator's largest slope about its threshold |

iref_nom, iref_tnom, dac_divisor, logic_width, g_return, rail_margin and comp_rout are design values,
not fitted.
