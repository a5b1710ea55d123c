Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made.

Loop and benches
----------------

Behavioural loop stopped with a segmentation fault
   The bias stand-in sourced its currents into nodes with no path to ground, and ngspice crashed
   in the operating point instead of reporting a singular matrix. Every stand-in that takes a bias
   current now sinks it in a resistor, as the transistor cells sink it in an NMOS diode.

Behavioural ring would not start from a DC operating point
   A current integrator for the ring's phase has no DC solution. The stand-in now uses an XSPICE
   controlled oscillator driven by the frequency that the regulator's output sets.

Tuning points read the previous point's frequency
   The tuning sweep held vc through 1 kOhm and 80 pF with one initial condition for every point, so
   each point started 80 ns away from its vc and was measured before it had settled. The sweep now
   uses 1 pF there. Only the pushing runs, which keep vc constant, load vc with the filter's 80 pF.

Tuning and loop runs took far longer than planned
   The kit's PSP transistor model costs about 1.5 ms per time point for the regulated ring, so a
   sweep of 40 points of 540 ns took 40 minutes a corner, and band selection by a full sweep took
   as long again. The sweep now measures 32 cycles after 40 ns of settling at three vc points, and
   the loop and pushing benches find their band by a binary search at mid window, as the control
   logic will, followed by two points in the chosen band.

Measurement code
----------------

Tests of edge times could never fail
   ``numpy.allclose`` has a default absolute tolerance of 1e-8, larger than any difference of
   nanoseconds expressed in seconds. Every time comparison now uses an absolute tolerance of 1 fs.

A harmonic of the frequency deviation leaked into the fundamental
   With a drift term in the fit, a second harmonic a third the size of the fundamental read the
   deviation 3% low, even over whole tone periods. The fit now takes out the second and third
   harmonics as well.

Pump, filter and bias
---------------------

Up current above down current
   The NMOS mirrors lose about 13%/V of output conductance even at 6 um length, and the copy device
   sat 0.4 V above its diode. The NMOS devices are now 6/6 um, which raises the diode's Vgs to
   match. The worst mismatch (fast, vc 0.55 V) went from 5.7% to 3.7%.

Trim compressed at the top code at 1.14 V
   The series NMOS switches of the trim had too little overdrive. Each unit's gate is now switched
   between the mirror's gate and vdd, so the trim tracks from 0.5 to 1.43 times.

Pump current 2% low
   The reference amplifier had an offset of -12 mV from an unbalanced load. A 1/2 um load fixes it.

Slow preset fall at slow and cold
   The mid-rail transmission gates of the preset ladder are weak at 1.14 V and -40 C, and a fall
   from 0.75 to 0.55 V took 484 ns. The gates on the C1 path are twice as wide and the ladder is
   about 1.2 kOhm, which gives 330 ns within the 350 ns budget. The ladder draws about 1 mA while a
   preset is on and nothing otherwise.

PFD reset pulse longer than planned
   The kit flip-flop takes about 300 ps from RESET_B to Q at typ, so the reset pulse is 0.39 ns
   before any added delay. A two-inverter delay is kept for reset margin. The minimum up and down
   pulses (457 ps at typ) stay equal within 1 ps, so the pump sees no net charge at zero phase
   error.
