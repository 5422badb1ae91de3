# Probe and cross-check points of corbleed check-tables
#
# A probe is looked up at its gm/ID, then simulated on a device of its own
# width and finger count. A cross-check sits on a grid point of the sweep,
# on the swept device itself. The hv probes sit at lengths of the grid,
# because the tables refuse an hv length between them.

{name input kind probe device sg13_lv_nmos corner tt length 1.5 vds 0.3 gmid 15 finger_width 5.0 fingers 3}
{name switch kind probe device sg13_lv_nmos corner ss length 0.13 vds 0.45 gmid 10 finger_width 4.0 fingers 2}
{name cold kind probe device sg13_lv_nmos corner tt_cold length 0.35 vds 0.65 gmid 20 finger_width 3.0 fingers 1}
{name hot kind probe device sg13_lv_nmos corner tt_hot length 0.6 vds 0.25 gmid 12 finger_width 3.3 fingers 2}
{name bleed kind probe device sg13_lv_pmos corner tt length 1.0 vds 0.9 gmid 12 finger_width 3.3 fingers 2}
{name fast kind probe device sg13_lv_pmos corner ff length 0.25 vds 0.55 gmid 16 finger_width 3.0 fingers 4}
{name slow kind probe device sg13_lv_pmos corner ss length 2.0 vds 0.3 gmid 8 finger_width 5.0 fingers 4}
{name pcold kind probe device sg13_lv_pmos corner tt_cold length 0.7 vds 1.05 gmid 18 finger_width 2.0 fingers 1}
{name ncross kind cross device sg13_lv_nmos corner tt finger_width 5.0 length 0.5 vds 0.6 vgs 0.6}
{name pcross kind cross device sg13_lv_pmos corner tt finger_width 5.0 length 0.5 vds 0.6 vgs 0.6}
{name nfast kind probe device sg13_lv_nmos corner ff length 0.25 vds 0.5 gmid 14 finger_width 2.5 fingers 2}
{name phot kind probe device sg13_lv_pmos corner tt_hot length 0.5 vds 0.7 gmid 11 finger_width 4.0 fingers 3}
{name nslowx kind cross device sg13_lv_nmos corner ss finger_width 5.0 length 0.7 vds 0.6 vgs 0.65}
{name nfastx kind cross device sg13_lv_nmos corner ff finger_width 10.0 length 1.0 vds 0.8 vgs 0.5}
{name ncoldx kind cross device sg13_lv_nmos corner tt_cold finger_width 3.0 length 2.0 vds 0.6 vgs 0.7}
{name nhotx kind cross device sg13_lv_nmos corner tt_hot finger_width 1.0 length 0.25 vds 1.2 vgs 0.45}
{name pslowx kind cross device sg13_lv_pmos corner ss finger_width 3.0 length 0.35 vds 0.5 vgs 0.75}
{name pfastx kind cross device sg13_lv_pmos corner ff finger_width 1.0 length 2.0 vds 0.9 vgs 0.5}
{name pcoldx kind cross device sg13_lv_pmos corner tt_cold finger_width 10.0 length 0.7 vds 0.6 vgs 0.8}
{name photx kind cross device sg13_lv_pmos corner tt_hot finger_width 2.0 length 0.18 vds 1.1 vgs 0.65}
{name hvcasc kind probe device sg13_hv_nmos corner tt length 0.45 vds 0.8 gmid 10 finger_width 4.0 fingers 2}
{name hvinput kind probe device sg13_hv_nmos corner ss length 2.0 vds 0.6 gmid 12 finger_width 3.0 fingers 3}
{name hvswitch kind probe device sg13_hv_nmos corner ff length 0.45 vds 1.4 gmid 14 finger_width 6.0 fingers 2}
{name hvcold kind probe device sg13_hv_nmos corner tt_cold length 1.0 vds 2.4 gmid 8 finger_width 2.5 fingers 1}
{name hvhot kind probe device sg13_hv_nmos corner tt_hot length 0.6 vds 1.0 gmid 16 finger_width 7.0 fingers 4}
{name hvbleed kind probe device sg13_hv_pmos corner tt length 1.0 vds 1.2 gmid 10 finger_width 3.0 fingers 2}
{name hvpslow kind probe device sg13_hv_pmos corner ss length 2.0 vds 0.6 gmid 8 finger_width 5.0 fingers 4}
{name hvpfast kind probe device sg13_hv_pmos corner ff length 0.4 vds 2.4 gmid 12 finger_width 1.5 fingers 2}
{name hvpcold kind probe device sg13_hv_pmos corner tt_cold length 0.6 vds 1.8 gmid 14 finger_width 4.0 fingers 1}
{name hvphot kind probe device sg13_hv_pmos corner tt_hot length 1.5 vds 0.8 gmid 11 finger_width 8.0 fingers 3}
{name hvncross kind cross device sg13_hv_nmos corner tt finger_width 5.0 length 0.45 vds 1.5 vgs 0.9}
{name hvnslowx kind cross device sg13_hv_nmos corner ss finger_width 2.0 length 1.0 vds 0.7 vgs 1.1}
{name hvnfastx kind cross device sg13_hv_nmos corner ff finger_width 10.0 length 2.0 vds 2.5 vgs 0.8}
{name hvncoldx kind cross device sg13_hv_nmos corner tt_cold finger_width 1.0 length 0.6 vds 3.3 vgs 1.3}
{name hvnhotx kind cross device sg13_hv_nmos corner tt_hot finger_width 0.5 length 1.5 vds 0.3 vgs 1.0}
{name hvpcross kind cross device sg13_hv_pmos corner tt finger_width 5.0 length 0.4 vds 1.5 vgs 1.0}
{name hvpslowx kind cross device sg13_hv_pmos corner ss finger_width 2.0 length 1.0 vds 0.9 vgs 1.2}
{name hvpfastx kind cross device sg13_hv_pmos corner ff finger_width 10.0 length 2.0 vds 2.1 vgs 0.9}
{name hvpcoldx kind cross device sg13_hv_pmos corner tt_cold finger_width 1.0 length 0.6 vds 3.1 vgs 1.4}
{name hvphotx kind cross device sg13_hv_pmos corner tt_hot finger_width 0.5 length 1.5 vds 0.5 vgs 1.1}
