# stage: the state before the residue inversion was read inverted

The first run of the stage bench (at tt, on 62821c5 with the first uncommitted cut of
hybrid_adc/stage.py) stopped with "an input or reference gain is more than 10% off". The state
after the third incremental clock read +0.334 Vrc where the ideal stage gives -0.335 Vrc, and
the cross clock that follows left the output where it was.

The bench reads the state held after a clock in the sampling phase of the next clock, 90 ns
into it. swdrv opens its enable latches in that sampling phase, so the plates of Cf cross at
its start, and by 90 ns the output of a cross clock already shows the inverted state. The
transfer phase of a cross clock adds no charge.

The bench now turns the sign of the value read in a cross clock's sampling phase back, so that
it is the state before the inversion. With that change the same logs gave alpha = -1.05e-3,
beta = -4.9e-4, gamma = -4.9e-4 and delta = -9.7e-4 at tt, and the decisions of every clock
matched the ideal stage.
