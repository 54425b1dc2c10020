Noise bench timed out, then missed a conducting switch
======================================================

The first noise bench found each held switch's transimpedance by an AC
injection across its channel, one ``ac`` analysis per switch. With 83 held
devices (every clkgen gate with its output low counts as one) and an operating
point solved again for each ``ac``, the injection deck ran over its 600 s
limit at tt and the bench failed. The bench now puts a 1 Gohm probe resistor
across each held switch, so the single adjoint solve of ``.noise`` reports
each probe's output noise, and the transimpedance is that term over the
probe's known noise current. The whole bench takes about 25 s.

The next run stopped on a nan channel term of a CH2N switch (``xfcsum.xsnc``)
that the bench had not counted as held, because it carries the fold current
and sits at 5.5 mV against a fixed 5 mV limit. A switch is now held when its
VDS is below 5% of its overdrive, which is deep triode, where the channel
noise is 4kT times its conductance.

The figures are from signoff sim runs of the noise bench at tt on the schematic.
