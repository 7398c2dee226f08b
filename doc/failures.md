# Design failures

Each entry names the run that showed the failure, its cause and the fix. Open entries say so.

## Trim DAC loaded the bias line

The zero bench at tt ended its search at code 1 and left a 41 mV error. The first DAC used
4 x 24 um unit devices, so the 31.5 units put about 24 pF of gate on VPB, and the 1 uA branch took
microseconds to settle after power-down. Every compare of the search saw a DAC still moving. The units
are now 1 x 10 um (about 25 nA each), which leaves VPB settled within the first cycle after wake.

## Trim DAC step too large

With 1 x 6 um units the staircase of the zero bench at tt gave 5.2 mV a code instead of about 3 mV,
because narrow fingers do not mirror the 4 um fingers of the bias device at the ratio of W/L. The unit
length was raised to 10 um, which gives 3.1 mV a code (tt, zero bench staircase).

## Comparator reset kicked the summing node as RST opened

In the zero bench at tt the zero-count output after trim was 10 mV off, while the code under trial
stepped correctly. The strobe followed CLK, so the StrongARM was reset at the CLK fall, within a few
nanoseconds of RST opening. Its kick on OUT and on VBASE was frozen into Cf in trim mode only, which
shifted OUT by about 6 mV between trim mode and normal operation. The strobe now ends when RST has
closed, so the reset kick lands while the read-out is still in unity feedback. VBASE also gets a
500 fF filter capacitor in the column, which balances the comparator's kickback against the 500 fF
on OUT.

## Comparator latch at its balanced point

A NOR latch that has never been strobed sits at its balanced operating point in ngspice and draws
3.7 uA at tt and 21.7 uA at ff, which a real latch does not. The column benches set the latch with a
.nodeset, as they set every weight latch by a write before it is read. Open: the comparator has no
power-on state of its own.

## Operating point of the compute configuration

With RST low the summing node has only the reset switch's off-state as its dc path, and ngspice's
operating point does not converge. Its transient fallback returned a state that is not a dc solution
(OUT near the rail). The loop and noise benches close the loop at dc with a 1e12 H inductor between
SUM and FB, which is open at every analysis frequency. No cell contains it.

## Transient time step in the column benches

Every column bench stopped with "Timestep too small" at the first bit-line edge under
`method=gear reltol=1e-4`, after spending minutes on the first 20 ns. With gear at the default
relative tolerance the same benches run through. The bench reference current also moved from a
95 Mohm kit resistor to a pMOS mirror on its own rail, after the pd bench stopped at ff on that node.
