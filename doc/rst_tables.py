# ----------------------------------------------------------------------------
# rst_tables.py : corners and list tables for generated datasheets
# ----------------------------------------------------------------------------

CORNERS = ("tt_m40", "tt_27", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85",
           "sf_m40", "sf_27", "sf_85", "fs_m40", "fs_27", "fs_85")


def table(title, widths, header, rows):
    lines = [".. list-table:: %s" % title, "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines) + "\n"
