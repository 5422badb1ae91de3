Views
=====

The views of the block that another design uses. For now this is the xschem
symbol, views/mixer.sym, written for xschem 3.4.7 and the IHP SG13G2 kit's
xschem set-up.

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
block: the subcircuit itself comes from netlist/mixer.spice.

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

``tclsh views/check_symbol.tcl [-s SYMBOL] [-c SCHEMATIC] [-n NETLIST] [-o FOLDER]``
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

tests/symbol.test runs the check on the symbol, which must pass, and on
copies that it writes into its scratch folder, whose first line says that
they are deliberate test bugs: one with LOP and LON in each other's place,
and one that lists RFP before RFN in the file. Both must fail on the two
nodes concerned. A missing symbol, a symbol under another name than the one
the schematic places, a schematic cut short, a schematic with a brace left
out, a missing schematic and a netlist without the subcircuit must each fail
with their message. ``make test`` runs it with the other unit tests, so it
needs xschem on the path.
