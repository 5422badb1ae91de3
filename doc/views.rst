Views
=====

The views let a radio designer use the block without its transistors. They
are the xschem symbol views/mixer.sym, written for xschem 3.4.7 and the IHP
SG13G2 kit's xschem set-up, the LEF abstract views/mixer.lef, written by
Magic and described in doc/lef.rst, and the Verilog-A model views/mixer.va,
compiled by OpenVAF for ngspice.

xschem symbol
-------------

The symbol is a box with the mixer's circle and cross inside it. The IF comes
in on the left, the LO at the bottom and the RF goes out on the right. VDD
and the bias reference IBIAS sit on top, VSS at the bottom. Every pin ends on
the 20-unit grid, 20 units outside the box.

.. list-table::
   :header-rows: 1

   * - Node
     - Pin
     - Side
     - Direction
     - Meaning
   * - 1
     - VDD
     - top
     - inout
     - 1.2 V supply
   * - 2
     - VSS
     - bottom
     - inout
     - ground and substrate
   * - 3, 4
     - IFP, IFN
     - left
     - in
     - IF, 350 MHz, differential, matched to 200 ohm. Biased inside the
       block, so AC couple them with at least 100 pF per pin
   * - 5, 6
     - LOP, LON
     - bottom
     - in
     - LO, 2.1 GHz, 0.6 V peak differential, biased inside the block, AC
       coupled
   * - 7, 8
     - RFP, RFN
     - right
     - out
     - RF, 2.45 GHz, differential, resistive loads to VDD
   * - 9
     - IBIAS
     - top
     - in
     - 10 uA reference current sunk by the block

The node number is the pin's place in the instance line, which is the port
order of ``.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS`` in
netlist/mixer.spice. The symbol has ``type=subcircuit``, the format
``@name @pinlist @symname`` and the template ``name=X1``, so an instance
writes ``X1 <VDD> <VSS> <IFP> <IFN> <LOP> <LON> <RFP> <RFN> <IBIAS> mixer``.
``@pinlist`` takes the pins in the order in which the file lists them, not
where they are drawn. The symbol also sets ``spice_primitive=true``, so
xschem writes the instance line and does not look for a schematic of the
block. The subcircuit itself comes from netlist/mixer.spice.

Placing it
----------

1. Put views/ in xschem's library path. The kit's xschemrc appends the
   environment variable ``XSCHEM_USER_LIBRARY_PATH``, so::

       export XSCHEM_USER_LIBRARY_PATH=/path/to/corbleed/views
       export PDK=ihp-sg13g2
       xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc top.sch

   The kit's xschemrc reads ``PDK`` for its models and menus, so it must name
   this kit or be unset. An own xschemrc can instead
   ``append XSCHEM_LIBRARY_PATH :/path/to/corbleed/views``.

2. Insert ``mixer.sym`` and wire every pin. The instance is named X1; rename
   it as you like, but keep the leading X.

3. Give the netlist the subcircuit: place a code block (devices/code_shown.sym)
   with ``value=".include /path/to/corbleed/netlist/mixer.spice"``, and load
   the kit's MOS, resistor and capacitor models as for any other SG13G2
   schematic.

4. Couple the IF and the LO through capacitors, as the table says. A DC path
   from an IF pin to another potential overrides the bias of the input pair
   (see the README).

The check
---------

``tclsh views/check_symbol.tcl [-s SYMBOL] [-c SCHEMATIC] [-n NETLIST] [-o FOLDER] [-k CELL]``
netlists a schematic that places the symbol (default
tests/cases/symbol_top.sch) with xschem in batch mode, with the kit's
xschemrc, ``PDK=ihp-sg13g2`` and the folder of SYMBOL (default
views/mixer.sym) first in the library path. It runs xschem in FOLDER (default
build/symbol), where it writes the netlist and xschem's log, because xschem
also looks for symbols in its working folder.

The case schematic places the symbol once and wires a net of its own to
every pin: vdd_rail, gnd_rail, if_in_p, if_in_n, lo_in_p, lo_in_n, rf_out_p,
rf_out_n and iref_10u, no two alike and none a pin's name. Each of its labels
says in an attribute ``pin=`` which drawn pin its wire reaches. The check
maps each node of the instance line back to its pin that way, and compares
the pins, in order, with the ports of ``.subckt mixer`` in NETLIST (default
netlist/mixer.spice).

It prints the symbol's pins with their directions, the netlist it wrote, the
instance line and a last line ``symbol: pass`` or ``symbol: FAIL``, with a
``MISS`` line for each node out of place before it. It exits 1 on a miss, and
on any of these, each with a ``symbol: error:`` line that names it:

- a symbol, schematic or netlist that does not exist, or a netlist without
  ``.subckt mixer``;
- an xschem run that exits with an error, or whose log holds an error, a
  warning, a skipped record or a symbol not found, such as from a garbled
  schematic;
- a schematic that labels no net at one of the subcircuit's ports, or names
  one net at two pins;
- a netlist without exactly one instance of mixer, or with a number of nodes
  other than the subcircuit's ports.

A pin whose labelled wire does not reach it gets a net that no label names,
which fails as a miss.

The LO buffer's symbol views/lobuf.sym is checked the same way, with
``-s views/lobuf.sym -c tests/cases/symbol_lobuf.sch -n netlist/lobuf.spice
-k lobuf``. It takes LOIN on the left, gives LOP and LON on the right, and
has VDD and IBIAS on top and VSS at the bottom. CELL (default mixer) names
the subcircuit that the check looks for.

The PA driver's symbol views/padriver.sym is checked the same way, with
``-s views/padriver.sym -c tests/cases/symbol_padriver.sch -n
netlist/padriver.spice -k padriver``. It takes INP and INN on the left, gives
OUT on the right, and has VDD and IBIAS on top and VSS at the bottom. CELL
(default mixer) names the subcircuit that the check looks for. Tests
symbol-5.1 and symbol-5.2 check it, and a copy with INP and INN in each
other's place, which must fail on both nodes.

The hv mixer's symbol
---------------------

views/mixer_hv.sym is the mixer's symbol for the cell mixer_hv, with the same
pins in the same places and order, so that the two blocks are placed alike.
Its VDD is the coin cell's supply, 2.0 to 3.3 V. The check takes the cell
with ``-k CELL`` (default mixer), so ``tclsh views/check_symbol.tcl -s
views/mixer_hv.sym -c tests/cases/symbol_mixer_hv.sch -n netlist/mixer_hv.spice
-k mixer_hv`` checks it against ``.subckt mixer_hv``. Tests symbol-6.1 and
symbol-6.2 run that check, and the second refuses the mixer's netlist, which
holds no ``.subckt mixer_hv``.

tests/symbol.test runs the check on the symbol, which must pass, and on
copies that it writes into its scratch folder, whose first line says that
they are deliberate test bugs: one with LOP and LON in each other's place,
and one that lists RFP before RFN in the file. Both must fail on the two
nodes concerned. A missing symbol, a symbol under another name than the one
the schematic places, a schematic cut short, a schematic with a brace left
out, a missing schematic and a netlist without the subcircuit must each fail
with their message. ``make test`` runs it with the other unit tests, so it
needs xschem on the path.

Verilog-A model
---------------

views/mixer.va is a behavioural model of the block with the same nine ports.
The IF current is a differential transconductance limited by a tanh, steered
by a tanh of the LO voltage, and fed into two resistive loads with their
capacitance. A small part of the LO voltage is added to the steered current
as feedthrough, and the supply draws the block's current. The IF, LO and
reference pins are held at their bias through their own resistance and
capacitance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - ``gm``, ``imax``
     - differential transconductance and its current limit
     - conversion gain and output 1 dB compression point at tt
   * - ``vsw``
     - LO voltage that switches the current, 0.1 V
     - fixed, so that the 0.6 V LO switches almost square, as the quad does
   * - ``sign``
     - sign of the conversion
     - DC conversion of the block with the LO held at one side
   * - ``rl``, ``cout``
     - load and capacitance per output
     - differential impedance of the RF pins at 2.45 GHz
   * - ``icm``, ``idd``
     - bias current per output and supply current
     - DC level of the RF pins, and the supply current less the 10 uA reference
   * - ``rin``, ``cin``, ``vif``
     - differential input resistance, capacitance per pin and bias
     - differential impedance of the IF pins at 350 MHz and their DC level
   * - ``rlo``, ``clo``, ``vlo``
     - resistance and capacitance per LO pin and bias
     - differential impedance of the LO pins at 2.1 GHz and their DC level
   * - ``glo``
     - LO feedthrough conductance
     - median of the 40 LO feedthrough samples at tt
   * - ``rbias``
     - resistance of the IBIAS pin
     - DC level of IBIAS with 10 uA

``corbleed model-fit`` writes the values into views/mixer.va and names the
run in its first line. It reads the figures at tt of the last whole sign-off
run (build/signoff/mixer/spec/values.csv), and simulates the extracted
netlist of that run at tt for the pin impedances, the DC levels and the sign.
The gain and the compression limit are first set in closed form, and then
corrected in three passes of the gain and p1db benches on the compiled model,
because the p1db bench reads its point between IF levels 1.5 dB apart. The
values in views/mixer.va come from the whole sign-off run of commit 1164a38
(clean-clone CI).

``make model`` compiles the model with OpenVAF into build/model/mixer.osdi.
To use it in ngspice, load the OSDI file in .spiceinit (``osdi
build/model/mixer.osdi``) and place it under the block's name::

    .subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
    N1 VDD VSS IFP IFN LOP LON RFP RFN IBIAS mixer_typical
    .ends
    .model mixer_typical mixer

``make model-check`` runs the gain, p1db and s11 benches on the compiled
model and compares them with the last whole sign-off run at tt. It also
holds the LO at its bias plus and minus 0.3 V and steps the IF pins by 5 mV
both ways, on the model and on the run's extracted netlist, and compares the
sign of the DC conversion. ``make test`` runs it after ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Block
     - Tolerance
   * - conversion gain
     - 4.658 dB
     - 4.658 dB
     - 0.5 dB
   * - output 1 dB compression point
     - 253.13 mV
     - 253.13 mV
     - 10 %
   * - IF S11
     - -13.038 dB
     - -13.038 dB
     - 2 dB
   * - DC conversion with the LO at one side
     - -10.26
     - -8.92
     - same sign

The figures are those of ``corbleed model-check`` on the run of commit
1164a38. The same benches on the model gave 597.3 uA of supply current
against 597.3 uA, 1.20 mV of LO feedthrough against the median of 1.20 mV,
and an image 1.88 dB above the RF line against 1.94 dB. The image was not
fitted. The model has no LO second harmonic (5 uV against 0.15 mV) and no
noise.

tests/model.test checks the comparison with each figure just inside and just
past its tolerance in both directions, an opposite sign, the pin impedance
and the tanh figures by hand, the median of the LO samples in any order, a
values file without the gain or from the schematic, an OpenVAF compile error
and a missing OSDI file. It compiles the committed model and checks it
against tests/fixtures/model_values.csv, the rows at tt of the same run, with
the schematic for the sign. Two deliberate test bugs are applied to copies.
tests/faults/model_sign.patch turns the sign and fails on the sign alone.
tests/faults/model_ports.patch swaps the LO and RF ports, and then the RF
line of the gain bench is zero and model-check fails.

