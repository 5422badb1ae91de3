SSB noise figure
================

The ssb_noise_figure row gives the mixer's single-sideband noise figure at
2.45 GHz, from a 200 ohm differential IF source at 350 MHz, at tt. ngspice
leaves the devices' own noise out of a transient, so the bench puts trnoise
sources in its place. The sources are sized by ``.noise`` with the LO frozen
at the points that the switches pass through, and a static check confirms the
sizing against ``.noise`` in CI.

The bench is the command ``corbleed noise``. Under ``signoff`` it reads the
extracted netlist, the model header and the run folder that signoff gives it.
Run by hand, it takes the schematic netlist at tt.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
   * - ``corbleed noise [-n NETLIST] [-s SAMPLES]``
     - The noise figure, printed as ``nf_ssb_db`` beside the output density
       ``out_nv``, the source's share of it ``source_nv``, the gain from the
       source's EMF ``cg_emf_db``, the record length and the number of bins.
   * - ``corbleed noise-check`` (``make noise-check``)
     - The static check on the schematic. CI runs it in ``make test``.
   * - ``make -j6 noise-study``
     - Five runs on the extracted netlist of the last sign-off run, one run on
       each sweep netlist at 0, 30 and 60 %, the static check, and
       reports/noise-figure.md.

Sizing the sources
------------------

Kit devices in parallel form one group: transistors with the same model, gate
net and pair of drain and source nets, and rppd resistors with the same two
nets. In the extracted netlist a net's pieces are named ``NET__*`` and are
joined by their name. Each group gets one current source, from drain to
source or across the resistor, on the pieces of its first device. A dummy
whose drain and source are one net gets none.

The LO is frozen at 16 phases of its period, 0.6 V peak differential as in
the gain bench. The sine takes 9 distinct levels at these phases, the
balanced point (both switches of a pair on) and both peaks included. At each
level the LO pins are held at the bias that they take at rest plus and minus
half the level, through 1 H behind the bench's 10 pF, so the pins see the
same source impedance as in the transient. The deck then runs:

- ``.noise`` to the output pair, to RFP and to RFN, at 350 MHz, 1.4 GHz and
  2.45 GHz
- one AC run for each group with a unit current at the group's source

The current density of a group at a level is the sum of its devices' output
noise at RFP and at RFN, over the sum of the squared transfers of the unit
current to RFP and RFN. The sum over both outputs keeps the density defined
where the differential transfer vanishes, as it does for the input pair at the
balanced point.

A trnoise source is white, but the densities at 350 MHz and 2.45 GHz differ.
The input pair's rises by about 20 % between the two. Where a group's two
densities are within a factor of 2, its source takes their geometric mean,
which splits the error evenly between the two frequencies (under 0.4 dB for
the input pair of the schematic at tt). A bias NMOS behind the VBP bypass capacitor reaches the
output through other paths at 2.45 GHz, so its density there is hundreds of
times its density at 350 MHz. Such a group takes the density at the frequency
where it adds more to the pair's output noise, summed over the levels.

Extracted wiring resistors get no source, and neither does the series
resistance of the cmim capacitors. A trnoise current of 4kT/R across each
wiring resistor was tried on commit da4794c. Five runs of the extracted block
then scattered with a standard deviation of 0.39 dB in the output density
from 2.15 to 2.75 GHz and 0.36 dB from 1.5 to 2.05 GHz, where three runs of
the same deck without those sources scattered by 0.15 dB and 0.06 dB. The
time step also stalled at ngspice's default abstol. The wiring's share of the
pair's ``.noise`` is printed beside the shares of the groups, and
reports/noise-figure.md gives it for the extracted block at tt (3.5 % at the
balanced point and 10.3 % at the positive peak at 2.45 GHz).

The transient
-------------

The LO runs as in the gain bench, and the IF source rests at 0 V. Its two
100 ohm resistors each have a trnoise voltage of 4kT 100 ohm at 290 K. A
unit trnoise voltage for each group is scaled by a ``pwl`` of the LO pins'
differential voltage, whose points are the square roots of the group's
densities at the 9 levels. The source so follows the LO phase, as far as the
density at each instant depends only on the LO voltage at that instant.

The time step and the trnoise interval are 1/128 of the IF period (22.3 ps).
The trnoise interpolation shapes each source by sinc^4, which is -0.09 dB at
2.45 GHz. The transient is split into four records of 16384 samples
(366 ns), each its own ngspice run after two IF periods of settle, and the
four run side by side. ngspice takes the FFT of each record without a window.
The one-sided density of bin k is its squared peak amplitude times the
record length over 2. The output density is the mean over every bin from
2.15 to 2.75 GHz of all four records (876 bins, 65536 samples and 1463 ns in
all). A record that is missing, that recorded fewer samples or that wrote a
short spectrum fails the figure.
The bins stay 50 MHz clear of the LO line at 2.1 GHz, and no IF tone is
present.

A second, short transient applies a -30 dBm tone at 350 MHz and reads the
2.45 GHz line as the gain bench does. Its gain from the source's EMF (40 mV
peak differential) gives the noise that the source alone produces at the
output in the signal band, 4kTR G^2 with T at 290 K and R at 200 ohm. The
noise figure is the output density over this. The source's noise at the image
band (4.55 GHz, converted by the LO) is part of the output density only, as
the SSB noise figure counts it.

The records and the band set the figure's spread, because trnoise takes no
seed and every run draws new noise, so the four records are independent.
876 bins give a standard deviation of about 0.15 dB. reports/noise-figure.md gives five runs.

Static check
------------

``corbleed noise-check`` sizes the sources on the schematic at tt, and then
holds the LO at DC at the balanced point and at the positive peak. For each,
a transient with every trnoise source (four records of 16384 samples) gives the output
density from 150 to 550 MHz and from 2.15 to 2.75 GHz. ``.noise`` of the same
circuit gives the mean over 9 points of each band. They must agree within
1 dB. The white density of each group is exact only between the two
frequencies, so the check also shows what whiteness costs. At the positive
peak the transient read 0.65, 0.58 and 0.59 dB under ``.noise`` from 2.15 to
2.75 GHz in the CI runs of 49acb63 and 2d81cba and in reports/noise-figure.md.

The test noise-9.1 compares the output density from the source alone, with
the LO running and every device source off, against 4kTR G^2 from the gain
bench's conversion gain from the EMF, within 1 dB. It is a listed miss in
tests/misses.txt. The IF input is a resistive 200 ohm match without a filter,
so a tone at 4.55 GHz (the LO plus 2.45 GHz) reaches the 2.45 GHz output
almost as strongly as one at 350 MHz, and tones at 3.85 and 8.75 GHz reach it
through the LO's third harmonic. The test noise-9.2 compares the same density
against 4kTR times the sum of the squared gains from all four bands, each from
the gain bench with its tone moved, within 1 dB. The test noise-8.1 reads a
single trnoise voltage back from its FFT within 0.5 dB.

Because the image band converts so strongly, even a noiseless mixer would show
an SSB noise figure near 10 log(1 + 0.84) = 2.6 dB from the source's own noise
at 4.55 GHz. The gains are those that noise-9.2 printed in the CI run of commit
49acb63 (37.73 mV at 2.45 GHz from 350 MHz and 34.53 mV from 4.55 GHz, on the
schematic at tt).

Simplifications
---------------

- The density follows the instantaneous LO voltage. The devices' own
  dynamics are in the transient, but the density at each instant is that of
  the frozen point.
- Each source is white, at the geometric mean of its densities at 350 MHz
  and 2.45 GHz or at the frequency where it adds more.
- One source stands for a group of devices in parallel, at the first
  device's pieces, so the wiring between the devices of a group is not
  weighted.
- The wiring resistance and the cmim series resistance have no source, so
  the figure of the extracted block leaves out their share.
- trnoise cannot be seeded in ngspice 45, so a run cannot be repeated.
