# Design failures

Each entry is a failure met in simulation, with its cause and the fix.

## Ring taps shorted to the 3.3 V phases

The first trim run at tt found the ring stopped at every code, with p0 resting at 2.5 V. phasegen named the ring's 1.8 V taps p0 to p5 and the shifter outputs P0 to P5. SPICE node names are not case-sensitive, so each tap was tied to its own shifter's 3.3 V output. The taps inside phasegen are now tap_p and tap_n.

## Reset not seen by the ring-domain counter in Icarus

With the ring stopped from the start, the trim search ran until its time-out instead of ending with error. The testbenches declared rst_n low at time zero, which Icarus does not treat as a falling edge, and the ring-domain counter has no other clock, so the Gray count stayed unknown. The testbenches now drive a real reset pulse (high, then low for 200 ns). A stopped ring then ends the search with error high after one window.
