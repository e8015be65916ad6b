#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py : writes the passive tables and netlists of this folder
# ----------------------------------------------------------------------------

import importlib.util
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.join(HERE, "..", "..", "..", "checks", "passives.py")
os.chdir(HERE)

# The tables take their hand figures from the check, so they are written
# again whenever its kit parameters change.
specification = importlib.util.spec_from_file_location("passives", CHECK)
passives = importlib.util.module_from_spec(specification)
specification.loader.exec_module(passives)

MIM = "mim_u2000_r2_c2_d1"
RESISTOR = "res_hpo_w350_l10000_s4"
PHOTODIODE = "photodiode_w2000_h2000"
WIRING = 0.58e-15
ACTIVE = (5, 6, 9, 10)
OMEGA = 2 * math.pi * passives.FREQUENCY

RULE = "-" * 76
HEADS = {
    "mim": "# point  f_hz  ibot_re_a  ibot_im_a\n",
    "resistor": "# point  vp_v  in_a\n",
    "photodiode": "# bias  vk_v  va_v\n# ac  f_hz  ia_re_a  ia_im_a\n",
}

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def banner(mark, name, title):
    return "%s %s\n%s %s : %s\n%s %s\n\n%s written by make_cases.py\n\n" % (
        mark, RULE, mark, name, title, mark, RULE, mark)


def write(name, title, kind, rows):
    text = banner("#", name, title) + HEADS[kind] + "".join(row + "\n" for row in rows)
    with open(name, "w", encoding="utf-8") as handle:
        handle.write(text)


def mim_rows(factor=1.0, frequency=passives.FREQUENCY):
    capacitance = passives.hand_of(MIM).value * factor
    return ["ac %.6E %.6E %.6E" % (frequency, 1e-12, 2 * math.pi * frequency * capacitance)]


def resistor_rows(factor=1.0, drive=passives.DRIVE):
    resistance = passives.hand_of(RESISTOR).value * factor
    return ["dc %.6g %.6E" % (drive, drive / resistance)]


def photodiode_rows(capacitance, cathode=passives.REVERSE):
    return ["bias %.6g 0" % cathode, "ac %.6E %.6E %.6E" % (passives.FREQUENCY, 1e-15,
                                                           OMEGA * capacitance)]


def junction(factor=1.0):
    return passives.hand_of(PHOTODIODE).value * factor + WIRING


def netlist(name, title, cell, ports, lines):
    os.makedirs(os.path.dirname(name), exist_ok=True)
    text = banner("*", os.path.basename(name), title)
    text += ".subckt %s %s\n%s.ends %s\n" % (cell, " ".join(ports),
                                           "".join(line + "\n" for line in lines), cell)
    with open(name, "w", encoding="utf-8") as handle:
        handle.write(text)


# ----------------------------------------------------------------------------
# Figures at and around the limit
# ----------------------------------------------------------------------------

for factor, case, words in ((1.0, "exact", "at the hand figure"),
                            (1.099, "inside_high", "9.9 % high"),
                            (1.101, "past_high", "10.1 % high"),
                            (0.901, "inside_low", "9.9 % low"),
                            (0.899, "past_low", "10.1 % low")):
    write("mim_%s.txt" % case, "%s %s" % (MIM, words), "mim", mim_rows(factor))
    write("resistor_%s.txt" % case, "%s %s" % (RESISTOR, words), "resistor", resistor_rows(factor))
    write("photodiode_%s.txt" % case, "%s junction %s" % (PHOTODIODE, words), "photodiode",
          photodiode_rows(junction(factor)))

write("photodiode_wiring.txt", "%s with its diode line removed" % PHOTODIODE, "photodiode",
      photodiode_rows(WIRING))
write("resistor_schematic_inside.txt", "%s 0.99 %% high" % RESISTOR, "resistor",
      resistor_rows(1.0099))
write("resistor_schematic_past.txt", "%s 1.01 %% low" % RESISTOR, "resistor",
      resistor_rows(0.9899))

# worst figure
write("mim_small.txt", "%s 3 %% high" % MIM, "mim", mim_rows(1.03))
write("resistor_large.txt", "%s 6 %% low" % RESISTOR, "resistor", resistor_rows(0.94))

# ----------------------------------------------------------------------------
# Unusable tables
# ----------------------------------------------------------------------------

write("mim_garbled.txt", "%s with a garbled number" % MIM, "mim",
      [row.replace("E-0", "E-O") for row in mim_rows()])
write("resistor_not_a_number.txt", "%s with a current of nan" % RESISTOR, "resistor",
      ["dc 0.1 nan"])
write("photodiode_short_line.txt", "%s with an ac line of three columns" % PHOTODIODE, "photodiode",
      [" ".join(row.split()[:3]) if row.startswith("ac") else row
       for row in photodiode_rows(junction())])
write("photodiode_unknown_point.txt", "%s with a line of an unknown kind" % PHOTODIODE,
      "photodiode", photodiode_rows(junction()) + ["noise 1E+06 1E-15"])
write("mim_no_line.txt", "%s without its ac line" % MIM, "mim", [])
write("photodiode_no_bias.txt", "%s without its bias line" % PHOTODIODE, "photodiode",
      photodiode_rows(junction())[1:])
write("resistor_twice.txt", "%s with its dc line twice" % RESISTOR, "resistor",
      resistor_rows() + resistor_rows())
write("mim_frequency.txt", "%s at 1 kHz" % MIM, "mim", mim_rows(frequency=1e3))
write("resistor_drive.txt", "%s driven at 0.2 V" % RESISTOR, "resistor", resistor_rows(drive=0.2))
write("resistor_reversed.txt", "%s with the current reversed" % RESISTOR, "resistor",
      ["dc 0.1 %.6E" % (-0.1 / passives.hand_of(RESISTOR).value)])
write("photodiode_bias.txt", "%s at 0.5 V reverse" % PHOTODIODE, "photodiode",
      photodiode_rows(junction(), cathode=0.5))

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

DIODE = "X0 A K sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4"
netlist("netlists/%s.spice" % PHOTODIODE, "photodiode as Magic writes it", PHOTODIODE,
        ("K", "A"), [DIODE, "Cw0 A K 5.8e-16"])
netlist("continued/%s.spice" % PHOTODIODE, "photodiode with a continued diode line",
        PHOTODIODE, ("K", "A"),
        ["X0 A K sky130_fd_pr__diode_pw2nd_05v5", "+ perim=8 area=4", "Cw0 A K 5.8e-16"])
netlist("no_diode/%s.spice" % PHOTODIODE, "photodiode without its diode", PHOTODIODE,
        ("K", "A"), ["Cw0 A K 5.8e-16"])
netlist("two_diodes/%s.spice" % PHOTODIODE, "photodiode with two diode lines", PHOTODIODE,
        ("K", "A"), [DIODE, DIODE.replace("X0", "X1"), "Cw0 A K 5.8e-16"])
netlist("swapped/%s.spice" % PHOTODIODE, "photodiode with K and A swapped", PHOTODIODE,
        ("A", "K"), [DIODE, "Cw0 A K 5.8e-16"])
netlist("netlists/%s.spice" % MIM, "unit-cap array with wiring both ways round", MIM,
        ("TOP", "BOT"),
        ["X%d %s BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
         % (unit, "TOP" if unit in ACTIVE else "BOT") for unit in range(16)]
        + ["Cw0 BOT TOP 2.09798e-15", "Cw1 BOT untied_substrate 3.8685e-15",
           "Cw2 TOP untied_substrate 2.6289e-16", "Cw3 TOP BOT 0.5f",
           "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m"])
netlist("garbled/%s.spice" % MIM, "unit-cap array with an unreadable capacitor", MIM,
        ("TOP", "BOT"), ["X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2", "Cw0 BOT TOP 2.O9e-15"])

with open("kit_absent.spice", "w", encoding="utf-8") as handle:
    handle.write(banner("*", "kit_absent.spice", "kit section of a library that does not exist")
                 + ".lib /absent/nokit/libs.tech/combined/nokit.lib.spice tt\n")
