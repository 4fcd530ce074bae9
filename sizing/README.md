# Sizing tables

The tables in `tables/` give the device and gate figures that the circuits are sized from. All figures are from ngspice on the kit's own BSIM-CMG models at schematic level, with no layout parasitics.

`gmid_<device>.csv` holds one fin of each device (nmos_rvt, pmos_rvt, nmos_lvt, pmos_lvt) at L = 20 nm, tt, 25 C and |Vds| = 0.35 V, for |Vgs| from 0 to 0.7 V in 10 mV steps. The `_vds0p1` files hold the same sweep at |Vds| = 0.1 V and are meant for starved and cascoded devices. PMOS voltages and currents are given as magnitudes. gm and gm/ID are taken from the slope of ln(Id) on a 5 mV sweep, and gds from drain steps of ±10 mV. The gate capacitance cgg comes from a small-signal AC run at 100 MHz at each point, and ft is gm/(2π cgg).

`inverter_delay.csv` holds the 50 % propagation delays of rvt and lvt inverters with equal N and P fin counts. Each inverter is driven by an inverter of its own size and loaded by one (FO1) or four (FO4) of the same, and every inverter output carries the 0.15 fF wire capacitor scaled by cscale. The tt rows are at 0.665, 0.70 and 0.735 V, 25 C. The ss rows are at 0.665 V and 125 C, the ff rows at 0.735 V and -40 C.

## Regenerating

Run `python3 sizing/make_tables.py` from the repository root. It needs ngspice 45 with the BSIM-CMG OSDI library, and it finds the kit through `PDK_ROOT` (default `/opt/pdk`). The script takes about 25 s on one core and runs one ngspice process at a time. Decks, logs and raw data are left in `build/sizing/`, or in the folder given with `--scratch`. A failed or unparsed run stops the script with a non-zero exit before any table is written. The generated files must not be edited by hand.

## Headline figures

| Figure | Value | Table |
| --- | --- | --- |
| nmos_rvt gm/ID at 1, 5, 20 µA per fin | 26.3, 13.9, 5.0 V⁻¹ (\|Vgs\| 0.32, 0.41, 0.57 V) | gmid_nmos_rvt.csv |
| pmos_rvt gm/ID at 1, 5, 20 µA per fin | 21.6, 11.4, 3.9 V⁻¹ (\|Vgs\| 0.32, 0.43, 0.63 V) | gmid_pmos_rvt.csv |
| nmos_lvt gm/ID at 1, 5, 20 µA per fin | 26.8, 14.1, 5.0 V⁻¹ (\|Vgs\| 0.26, 0.34, 0.50 V) | gmid_nmos_lvt.csv |
| pmos_lvt gm/ID at 1, 5, 20 µA per fin | 22.0, 11.6, 4.0 V⁻¹ (\|Vgs\| 0.26, 0.36, 0.56 V) | gmid_pmos_lvt.csv |
| rvt inverter, 2 fins, FO1 / FO4, tt 0.70 V | 4.30 / 7.28 ps | inverter_delay.csv |
| rvt inverter, 4 fins, FO1 / FO4, tt 0.70 V | 3.55 / 6.55 ps | inverter_delay.csv |
| lvt inverter, 2 fins, FO1 / FO4, tt 0.70 V | 3.52 / 6.30 ps | inverter_delay.csv |
| lvt inverter, 4 fins, FO1 / FO4, tt 0.70 V | 2.98 / 5.81 ps | inverter_delay.csv |
| rvt inverter, 4 fins, FO4, ss 0.665 V 125 C / ff 0.735 V -40 C | 9.09 / 5.07 ps | inverter_delay.csv |

Note that at |Vds| = 0.1 V no device reaches 20 µA per fin within |Vgs| ≤ 0.7 V (nmos_rvt gives 15.4 µA), and gds is then comparable with gm above about 5 µA per fin.
