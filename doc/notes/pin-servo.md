# Sensor pins: a DC servo on each pin

The balance servos null each stage's unit replica, but the pins still sat 53 to 693 mV from vmid
over the 30 samples of runs/mismatch-1.md. Scratch runs of samples 4, 13, 15 and 23 (osc at tt,
commit 065e06e, schematic cells with the extracted stage, with each servo's integrator output saved)
showed two causes.

- The balance trims run out of range. In samples 4, 15 and 23 one or two integrator outputs sat
  at 0.45 to 0.56 V or 1.26 to 1.30 V, and replica 0 was 216 mV below vpin in sample 4, about 2 uA
  at the replica and 8 uA at a pin.
- Where the replica is nulled, the gain-4 output copies still carry their own mismatch, about
  1 uA into the 150 kOhm leg in sample 13.

No sizing of the output copies closes the 60 mV row: it needs their error near 0.2 uA sigma, under
1% of the 32 uA that each copy carries, at a mirror pole that still passes 20 MHz.

## The servo

taphase_pin_servo senses its pin through a 3 MOhm xhigh_po resistor into the virtual ground of a
Miller integrator (a five-transistor OTA with 1.6 pF across it), and trims the pin with an NMOS pair
on 12 sbias units: the vkick side sinks from the pin, the vo side sources into it through a PMOS
mirror, so +-13 uA. The resistor makes the integrator linear over the whole pin range, where the
a-node and balance integrators, weak pairs on a capacitor, slew once their input passes about 50 mV.

The OTA's mirror is the kit's low-threshold PMOS. The standard device needs about 1.05 V of VSG at
0.55 uA at W=8 L=2 (1.3 V would be left at d1 with the low-threshold one, 0.5 V of VSG), so with it
d1 sits near 0.7 V and the input pair leaves saturation once its inputs pass about 1.3 V, which the
start-up transient of the pins and replicas exceeds.

Three first cuts failed in scratch runs and were not kept.

- The trim pair took its reference from the OTA's own diode node. A large pin error turns the OTA's
  input pair fully to one side, the diode then carries nothing and the reference collapses to
  0.7 V, where the trim pair has no tail voltage left. The pins latched at 1.57 V.
- A reference from a stack of two diodes fed by an sbias copy is not there while en is low, so the
  preset pulled the integrator output to ground and the trim sank all 24 uA at start. The pins sat
  near 0.3 V and took over 4 us to recover.
- A fixed source of 12 sbias-unit copies against a 24-unit sink: the source's one-unit diode comes
  up slowly after en while the sink is there at once, so each pin was pulled to the low rail for a
  few hundred nanoseconds (design review, finding 49).

The pair takes vkick (vmid + 90 mV) as its reference, which the divider holds before en rises, and
the integrator output is preset to vkick, so the trim is balanced from the first cycle.

## The balance servo on the same integrator

The balance servo is built on the same integrator with a 6-unit trim, three times its former range,
to close finding 47 of the design review (a balance trim at its end biases the amplitude detector).
Two first cuts failed in the osc bench at tt (scratch runs) and were not kept.

- Referenced to vpin, as the old servo was, the ring died: 0.3 us after en the replicas and pins
  rose to 1.7 V together with vpin (1.3 V), the replica error stayed, the detectors read it as
  amplitude and drove every aux fully on (vagc 0.67 V at 4 us). A Miller integrator copies each move
  of its reference onto its output, so the start-up surge of vpin reached the trim pair, referenced
  to the fixed vkick, as a full-scale balance error. The servo now compares the replica with vmid.
- The trim pair sinks its whole tail from the two sensor diodes, 3.3 uA from each at balance,
  against 1.1 uA with the old 2-unit trim. The diodes and the gain-4 copies then had too little DC
  for the replica's 5 uA peak: the ring swing rose to 119 mV and the THD to -36.2 dBc at tt. Half the
  tail is now given back to each diode by a PMOS copy.

With both fixes the osc bench at tt gave a sensor peak of 19.12 uA, THD -42.0 dBc, a0 - b0 of
95 mV and pins within 8 mV of vmid (scratch run of the merged tree before the pin capacitor went to
1.6 pF; schematic cells with the extracted stage).

The servo bench breaks the loop at the sense resistor. Its operating point needs a nodeset of the
pins near vmid: without it gmin and source stepping fail, and the transient op can leave a servo on
its rail, which reads as a loop with no unity-gain crossing.

With the aux drawn inside the stage (merged after the first servo runs), the pin loop's unity gain
rose to 326 kHz at tt and 407 kHz at ff_hot with 1.4 pF, past the 400 kHz row (servo bench at the
corners and crossings, scratch run of commit 25bc63e). CI is now 1.6 pF.
