# Liberty writer

from dataclasses import dataclass, field

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
DELAY_TEMPLATE = "hiward_delay_5x5"
POWER_TEMPLATE = "hiward_power_5x5"


@dataclass
class Arc:
    related_pin: str
    sense: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    max_transition: float = 0.0
    min_capacitance: float = 0.0
    max_capacitance: float = 0.0


@dataclass
class Cell:
    name: str
    area: float
    leakage: list
    pins: list


@dataclass
class Library:
    name: str
    vdd: float
    temp: float
    slews: tuple
    loads: tuple
    cells: list


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def table(writer, name, template, library, values):
    writer.open(f"{name} ({template})")
    writer.line(f"index_1 ({numbers(library.slews)});")
    writer.line(f"index_2 ({numbers(library.loads)});")
    writer.line("values ( \\")
    rows = [numbers(row) for row in values]
    for index, row in enumerate(rows):
        writer.line("  " + row + (", \\" if index < len(rows) - 1 else " \\"))
    writer.line(");")
    writer.close()


def header(writer, library):
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    writer.attribute("current_unit", '"1uA"')
    writer.attribute("leakage_power_unit", '"1pW"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    for edge in ("fall", "rise"):
        writer.attribute(f"input_threshold_pct_{edge}", 50)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(library.temp))
    writer.attribute("nom_voltage", number(library.vdd))
    for edge in ("fall", "rise"):
        writer.attribute(f"output_threshold_pct_{edge}", 50)
    writer.attribute("slew_derate_from_library", 1)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_lower_threshold_pct_{edge}", 20)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_upper_threshold_pct_{edge}", 80)

    # operating point and table templates
    writer.open(f"operating_conditions ({library.name})")
    writer.attribute("process", 1)
    writer.attribute("temperature", number(library.temp))
    writer.attribute("voltage", number(library.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", library.name)
    for kind, name, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                              ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
        writer.open(f"{kind} ({name})")
        writer.attribute("variable_1", first)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f"index_1 ({numbers(library.slews)});")
        writer.line(f"index_2 ({numbers(library.loads)});")
        writer.close()


def output_pin(writer, library, pin):
    writer.attribute("function", f'"{pin.function}"')
    writer.attribute("min_capacitance", number(pin.min_capacitance))
    writer.attribute("max_capacitance", number(pin.max_capacitance))
    for arc in pin.arcs:
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{arc.related_pin}"')
        writer.attribute("timing_sense", arc.sense)
        writer.attribute("timing_type", "combinational")
        for name in TABLES[:4]:
            table(writer, name, DELAY_TEMPLATE, library, arc.tables[name])
        writer.close()
    for arc in pin.arcs:
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{arc.related_pin}"')
        for name in TABLES[4:]:
            table(writer, name, POWER_TEMPLATE, library, arc.tables[name])
        writer.close()


def input_pin(writer, pin):
    writer.attribute("max_transition", number(pin.max_transition))
    rise, fall = pin.capacitance["rise"], pin.capacitance["fall"]
    writer.attribute("capacitance", number((rise[0] + fall[0]) / 2))
    for edge, (mean, least, greatest) in (("rise", rise), ("fall", fall)):
        writer.attribute(f"{edge}_capacitance", number(mean))
        writer.line(f"{edge}_capacitance_range ({number(least)}, {number(greatest)});")


def write(library):
    """Return the Liberty text of a library."""
    writer = Writer()
    writer.line("/* generated by hiward.characterise from the extracted netlists; do not edit */")
    writer.line("")
    writer.open(f"library ({library.name})")
    header(writer, library)
    for cell in library.cells:
        writer.open(f"cell ({cell.name})")
        writer.attribute("area", number(cell.area))
        leakage = [value for _, value in cell.leakage]
        writer.attribute("cell_leakage_power", number(sum(leakage) / len(leakage)))
        for when, value in cell.leakage:
            writer.open("leakage_power ()")
            writer.attribute("value", number(value))
            writer.attribute("when", f'"{when}"')
            writer.close()
        for pin in cell.pins:
            writer.open(f"pin ({pin.name})")
            writer.attribute("direction", f'"{pin.direction}"')
            if pin.direction == "output":
                output_pin(writer, library, pin)
            else:
                input_pin(writer, pin)
            writer.close()
        writer.close()
    writer.close()
    return "\n".join(writer.lines) + "\n"
