import os
import re
import sys
import tempfile

import klayout.db as db

USAGE = "usage: slice_gds.py ROUTED_DEF OUT_GDS CELL_GDS_FOLDER LEF ..."

# LAYERS
# Each routing layer of the technology LEF has its drawing, pin and label
# datatypes on one GDS layer, and each cut layer its drawing datatype.
ROUTING_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUT_LAYERS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
DRAWING = 20
PIN = 16
LABEL = 5
BOUNDARY = (235, 4)
DBU = 0.001

# The reader names via cells with this prefix; they are flattened into the
# top cell, so the name never reaches the output.
VIA_PREFIX = "slice_gds_via_"

# Magic reads GDS property 61 of a cell reference as the instance name.
INSTANCE_NAME_PROPERTY = 61

ROUTING_KEYWORDS = {"ROUTED", "FIXED", "COVER", "NOSHIELD", "NEW"}
ROUTING_OPTIONS = {"SHAPE", "STYLE", "MASK", "RECT", "VIRTUAL", "TAPER", "TAPERRULE"}


class Failure(Exception):
    pass


def layer_map_text():
    lines = [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]
    for name, number in ROUTING_LAYERS.items():
        lines.append(f"{name} NET,SPNET,VIA {number} {DRAWING}")
        lines.append(f"{name} PIN {number} {PIN}")
        lines.append(f"{name} PIN {number} {DRAWING}")
        lines.append(f"NAME {name}/PIN {number} {LABEL}")
    for name, (number, datatype) in CUT_LAYERS.items():
        lines.append(f"{name} NET,SPNET,VIA {number} {datatype}")
    return "\n".join(lines) + "\n"


# INPUTS

def check_readable(path, what):
    if not os.path.exists(path):
        raise Failure(f"{what} {path} does not exist")
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise Failure(f"cannot read {what} {path}")


def tokens(path, what):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {what} {path}: {error}")
    return re.sub(r"#[^\n]*", " ", text).split()


def statements(words, start, section):
    """Yields the statements of a DEF section as lists of words, each
    without its leading dash and closing semicolon."""
    index = start
    current = None
    while index < len(words):
        word = words[index]
        if current is None and word == "END" and index + 1 < len(words) and words[index + 1] == section:
            break
        if current is None and word == "-":
            current = []
        elif current is not None and word == ";":
            yield current
            current = None
        elif current is not None:
            current.append(word)
        index += 1


def section_start(words, index):
    return index + 2 < len(words) and words[index + 2] == ";" and (index == 0 or words[index - 1] != "END")


def read_def(path):
    words = tokens(path, "DEF")
    design = None
    components = []
    pins = set()
    wires = 0
    for index, word in enumerate(words):
        if word == "DESIGN" and design is None and index + 2 < len(words) and words[index + 2] == ";":
            design = words[index + 1]
        elif word == "COMPONENTS" and section_start(words, index):
            for statement in statements(words, index + 3, word):
                if len(statement) >= 2:
                    components.append((statement[0], statement[1]))
        elif word == "PINS" and section_start(words, index):
            for statement in statements(words, index + 3, word):
                if "LAYER" in statement or "POLYGON" in statement:
                    pins.add(statement[0])
        elif word == "NETS" and section_start(words, index):
            for statement in statements(words, index + 3, word):
                wires += count_wires(statement)
    if design is None:
        raise Failure(f"DEF {path} has no DESIGN")
    if words[-2:] != ["END", "DESIGN"]:
        raise Failure(f"DEF {path} ends before END DESIGN")
    return design, components, pins, wires


def count_wires(statement):
    """Counts the wires of a net: routing statements with two or more
    points, or a RECT."""
    wires = 0
    points = None
    index = 0
    while index < len(statement):
        word = statement[index]
        if word in ROUTING_KEYWORDS:
            if points is not None and points >= 2:
                wires += 1
            points = 0
        elif word == "+" and index + 1 < len(statement) and statement[index + 1] not in ROUTING_OPTIONS:
            if points is not None and points >= 2:
                wires += 1
            points = None
        elif word == "RECT" and points is not None:
            points = 2
        elif word == "(" and points is not None:
            points += 1
        index += 1
    if points is not None and points >= 2:
        wires += 1
    return wires


def read_lef_macros(paths):
    """Returns each macro's boundary box in database units, from its SIZE
    and ORIGIN."""
    macros = {}
    for path in paths:
        words = tokens(path, "LEF")
        macro = None
        size = None
        origin = (0.0, 0.0)
        index = 0
        while index < len(words):
            word = words[index]
            if word == "MACRO" and index + 1 < len(words):
                macro = words[index + 1]
                size = None
                origin = (0.0, 0.0)
                index += 1
            elif macro is not None and word == "SIZE" and index + 3 < len(words):
                size = (float(words[index + 1]), float(words[index + 3]))
                index += 3
            elif macro is not None and word == "ORIGIN" and index + 2 < len(words):
                origin = (float(words[index + 1]), float(words[index + 2]))
                index += 2
            elif macro is not None and word == "END" and index + 1 < len(words) and words[index + 1] == macro:
                if size is None:
                    raise Failure(f"LEF macro {macro} in {path} has no SIZE")
                left = round(-origin[0] / DBU)
                bottom = round(-origin[1] / DBU)
                macros[macro] = db.Box(left, bottom, left + round(size[0] / DBU), bottom + round(size[1] / DBU))
                macro = None
                index += 1
            index += 1
        if macro is not None:
            raise Failure(f"LEF {path} ends inside macro {macro}")
    return macros


def read_cell_layouts(components, folder, macros):
    """Reads the GDS of each master and checks its boundary against the LEF
    SIZE. Returns the layouts by master."""
    layouts = {}
    for component, master in components:
        if master in layouts:
            continue
        if master not in macros:
            raise Failure(f"component {component} names master {master}, which has no LEF macro")
        path = os.path.join(folder, master + ".gds")
        if not os.path.exists(path):
            raise Failure(f"component {component} names master {master}, which has no GDS in {folder}")
        check_readable(path, "cell GDS")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise Failure(f"cannot read cell GDS {path}: {first_line(error)}")
        if not layout.has_cell(master):
            raise Failure(f"cell GDS {path} has no cell {master}")
        cell = layout.cell(master)
        # Magic writes the cell's boundary on prBoundary. The drawn shapes reach
        # past it (rails, well), so the boundary is what matches the LEF SIZE.
        boundary_layer = layout.find_layer(*BOUNDARY)
        boundary = None if boundary_layer is None else cell.bbox_per_layer(boundary_layer)
        if boundary is None or boundary.empty():
            raise Failure(f"GDS cell {master} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
        expected = macros[master]
        if boundary != expected:
            raise Failure(f"GDS cell {master} has boundary {boundary}, its LEF SIZE gives {expected}")
        layouts[master] = layout
    return layouts


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


# DEF READER

def reader_options(lef_files, cell_layouts, map_file):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = DBU
    config.map_file = map_file
    config.lef_files = lef_files
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = cell_layouts
    config.via_cellname_prefix = VIA_PREFIX
    config.produce_via_geometry = True
    config.produce_routing = True
    config.produce_special_routing = True
    config.produce_pins = True
    config.produce_labels = True
    config.produce_cell_outlines = True
    config.produce_lef_pins = False
    config.produce_lef_labels = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_fills = False
    config.net_property_name = None
    config.pin_property_name = None
    config.instance_property_name = INSTANCE_NAME_PROPERTY
    return options


def read_slice(path, options):
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise Failure(f"cannot read DEF {path}: {first_line(error)}")
    return layout


# CHECKS

def flatten_vias(layout, top):
    vias = {cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(VIA_PREFIX)}
    for instance in list(top.each_inst()):
        if instance.cell_index in vias:
            instance.flatten()
    for index in vias:
        layout.delete_cell(index)


def cell_contents(layout, cell):
    shapes = {}
    for layer in layout.layer_indexes():
        listed = sorted(str(shape) for shape in cell.shapes(layer).each())
        if listed:
            info = layout.get_info(layer)
            shapes[(info.layer, info.datatype)] = listed
    instances = sorted(f"{instance.cell.name} {instance.cplx_trans} {instance.a} {instance.b} {instance.na} {instance.nb}"
                       for instance in cell.each_inst())
    return shapes, instances


def check_cells(layout, top, cell_layouts):
    known = {}
    for master, source in cell_layouts.items():
        for index in [source.cell(master).cell_index()] + list(source.cell(master).called_cells()):
            known.setdefault(source.cell(index).name, (source, source.cell(index)))
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        if cell.name not in known:
            bases = [name for name in known if cell.name.startswith(name)]
            if bases:
                raise Failure(f"cell {cell.name} duplicates GDS cell {max(bases, key=len)}")
            raise Failure(f"cell {cell.name} is not in the cells' GDS")
        source, original = known[cell.name]
        if cell_contents(layout, cell) != cell_contents(source, original):
            raise Failure(f"cell {cell.name} differs from its GDS")


def check_instances(layout, top, components):
    masters = {}
    for instance in top.each_inst():
        name = instance.cell.name
        masters[name] = masters.get(name, 0) + 1
    expected = {}
    for _, master in components:
        expected[master] = expected.get(master, 0) + 1
    if masters != expected:
        raise Failure(f"the top cell has instances {masters}, the DEF components give {expected}")
    return sum(masters.values())


def check_labels(layout, top, pins):
    labels = set()
    count = 0
    for number in ROUTING_LAYERS.values():
        label_layer = layout.find_layer(number, LABEL)
        if label_layer is None:
            continue
        pin_layer = layout.find_layer(number, PIN)
        pin_shapes = db.Region() if pin_layer is None else db.Region(top.shapes(pin_layer))
        for shape in top.shapes(label_layer).each(db.Shapes.STexts):
            point = shape.text_pos
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if spot.inside(pin_shapes).is_empty():
                raise Failure(f"label {shape.text_string} at {point} is outside its pin shape")
            labels.add(shape.text_string)
            count += 1
    if labels != pins:
        missing = sorted(pins - labels)
        extra = sorted(labels - pins)
        raise Failure(f"pin labels differ from the DEF pins: missing {missing}, extra {extra}")
    return count


# OUTPUT

def write_gds(layout, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    # Without timestamps the same inputs give the same file.
    options.gds2_write_timestamps = False
    handle, partial = tempfile.mkstemp(prefix=".slice_gds.", suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(partial, options)
        os.replace(partial, path)
    except BaseException:
        if os.path.exists(partial):
            os.remove(partial)
        raise


def main(arguments):
    if len(arguments) < 4:
        raise Failure(USAGE)
    def_path, out_path, gds_folder = arguments[:3]
    lef_paths = [os.path.abspath(path) for path in arguments[3:]]

    # INPUT FILES
    check_readable(def_path, "DEF")
    if not os.path.isdir(gds_folder):
        raise Failure(f"cell GDS folder {gds_folder} is not a folder")
    for path in lef_paths:
        check_readable(path, "LEF")

    design, components, pins, wires = read_def(def_path)
    if not components:
        raise Failure(f"DEF {def_path} has no components")
    if wires == 0:
        raise Failure(f"DEF {def_path} has no routed wires")
    macros = read_lef_macros(lef_paths)
    cell_layouts = read_cell_layouts(components, gds_folder, macros)

    # ROUTED SLICE
    with tempfile.TemporaryDirectory(prefix="slice_gds.") as scratch:
        map_file = os.path.join(scratch, "layers.map")
        with open(map_file, "w", encoding="utf-8") as stream:
            stream.write(layer_map_text())
        options = reader_options(lef_paths, list(cell_layouts.values()), map_file)
        layout = read_slice(os.path.abspath(def_path), options)

    if not layout.has_cell(design):
        raise Failure(f"the DEF reader wrote no cell {design}")
    top = layout.cell(design)
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [design]:
        raise Failure(f"the layout has top cells {tops}, expected {design} alone")

    flatten_vias(layout, top)
    check_cells(layout, top, cell_layouts)
    instances = check_instances(layout, top, components)
    labels = check_labels(layout, top, pins)

    write_gds(layout, out_path)
    print(f"slice gds: {instances} instances, {labels} pins, written {out_path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"slice gds: {failure}", file=sys.stderr)
        sys.exit(1)
    except (OSError, RuntimeError) as error:
        print(f"slice gds: {first_line(error)}", file=sys.stderr)
        sys.exit(1)
