# ----------------------------------------------------------------------------
# layout_inputs.py : kit layer numbers and configured cells for checks
# ----------------------------------------------------------------------------

import fnmatch
import os
import re
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer properties
# ----------------------------------------------------------------------------

def properties_path():
    for variable in ("PDK_ROOT", "PDK"):
        if variable not in os.environ:
            raise Fatal("%s is not set" % variable)
        if not os.environ[variable]:
            raise Fatal("%s is empty" % variable)
    root = os.environ["PDK_ROOT"]
    if os.path.exists(root) and not os.path.isdir(root):
        raise Fatal("PDK_ROOT %s is a file, not a folder" % root)
    kit = os.environ["PDK"]
    return os.path.join(root, kit, "libs.tech", "klayout", "tech", kit + ".lyp")


def kit_layers(entries, path=None):
    """GDS layer and datatype of each named entry, such as poly.res."""
    path = path or properties_path()
    if not os.path.isfile(path):
        raise Fatal("no such layer properties file: %s" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise Fatal("cannot read %s: %s" % (path, error))

    found = {}
    for properties in root.iter("properties"):
        entry, _, numbers = properties.findtext("name", "").strip().partition(" - ")
        found.setdefault(entry, set()).add(numbers.strip())

    layers = {}
    for layer, entry in entries.items():
        if entry not in found:
            raise Fatal("no entry %s in %s" % (entry, path))
        if len(found[entry]) != 1:
            raise Fatal("entries %s disagree in %s: %s"
                        % (entry, path, ", ".join(sorted(found[entry]))))
        numbers = next(iter(found[entry]))
        match = re.fullmatch(r"(\d+)/(\d+)", numbers)
        if match is None:
            raise Fatal("garbled entry %s in %s: '%s'" % (entry, path, numbers))
        layers[layer] = (int(match.group(1)), int(match.group(2)))
    return layers


def name_of(layers, layer):
    return "%s %d/%d" % ((layer,) + layers[layer])


# ----------------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------------

def read_configuration(path):
    if not os.path.isfile(path):
        raise Fatal("no such configuration: %s" % path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise Fatal("cannot read %s: %s" % (path, error))


def configuration_files(path, seen=()):
    # Included files add up in the sign-off, so their cells count too. Their
    # paths are relative to the project's root, the working directory.
    if path in seen:
        raise Fatal("%s includes itself" % path)
    table = read_configuration(path)
    files = [(path, table)]
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise Fatal("include of %s is not a path or a list of paths" % path)
    for name in included:
        files += configuration_files(name, seen + (path,))
    return files


def configured_cells(path, pattern, views):
    """Each configured cell whose name matches, with the path template of
    each view, its [[cell]] entry's where it has one."""
    cells = []
    shared = {view: None for view in views}
    own = {view: {} for view in views}
    for source, table in configuration_files(path):
        library = table.get("library", {})
        if not isinstance(library, dict):
            raise Fatal("[library] of %s is not a table" % source)
        names = library.get("cells", [])
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise Fatal("[library] cells of %s is not a list of names" % source)
        cells += names
        for view in views:
            if view in library:
                if shared[view] is not None:
                    raise Fatal("[library] %s is set twice, again in %s" % (view, source))
                shared[view] = library[view]

        entries = table.get("cell", [])
        if not isinstance(entries, list):
            raise Fatal("[[cell]] of %s is not a list of tables" % source)
        for entry in entries:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise Fatal("a [[cell]] of %s has no name" % source)
            cells.append(entry["name"])
            for view in views:
                if view in entry:
                    own[view][entry["name"]] = entry[view]

    matched = [cell for cell in dict.fromkeys(cells) if fnmatch.fnmatchcase(cell, pattern)]
    if not matched:
        raise Fatal("no cell of %s matches %s" % (path, pattern))
    return [(cell, {view: own[view].get(cell, shared[view]) for view in views})
            for cell in matched]


def view_path(template, view, cell):
    if not isinstance(template, str) or not template:
        raise Fatal("no %s is configured for %s" % (view, cell))
    if "$" in template or "*" in template:
        raise Fatal("%s %s of %s holds a variable or a wildcard, which this check "
                    "does not expand" % (view, template, cell))
    return template.replace("{cell}", cell)


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

def read_gds(path, cell_name):
    """The layout of a GDSII file and its named cell."""
    if not os.path.isfile(path):
        raise Fatal("no such file: %s" % path)
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise Fatal("cannot read %s: %s" % (path, error))

    # KLayout also reads OASIS, CIF and DXF, so the stream's first record
    # must be a GDSII header before it is given the file.
    if header != GDS_HEADER:
        raise Fatal("%s is not a GDSII stream" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fatal("cannot read %s: %s" % (path, error))
    cell = layout.cell(cell_name)
    if cell is None:
        raise Fatal("no cell %s in %s" % (cell_name, path))
    return layout, cell
