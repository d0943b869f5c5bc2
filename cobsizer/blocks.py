from dataclasses import dataclass, field
from pathlib import Path

TEMPLATES = Path(__file__).resolve().parent / "templates"
KINDS = ("input", "output", "supply", "ground", "current input", "current output")


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    kind: str

    def __post_init__(self):
        if self.kind not in KINDS:
            raise BlockError(f"port {self.name} is of kind {self.kind}, not one of {', '.join(KINDS)}")


@dataclass(frozen=True)
class Block:
    """A cell as the tool sees it, with its ports in the order of its .subckt line, its testbenches,
    the folder of its templates and the module of cobsizer.sizing that sizes it."""
    cell: str
    ports: tuple
    benches: tuple
    templates: Path = TEMPLATES
    sizing: str = None
    # nets that the layout check reads, by their part in the checks
    layout_nets: dict = field(default=None, hash=False)

    # PORTS
    @property
    def port_names(self):
        return tuple(port.name for port in self.ports)

    @property
    def bench_nets(self):
        """The nets a testbench puts on the ports, with ground as node 0."""
        return tuple("0" if port.kind == "ground" else port.name for port in self.ports)

    def ports_of(self, kind):
        return tuple(port.name for port in self.ports if port.kind == kind)

    # FILES
    @property
    def folder(self):
        return Path("designs") / self.cell

    @property
    def sizing_file(self):
        return self.folder / "sizing.json"

    @property
    def choices(self):
        return self.folder / "choices.toml"

    @property
    def schematic(self):
        return self.folder / f"{self.cell}.sch"

    @property
    def netlist(self):
        return self.folder / f"{self.cell}.spice"

    @property
    def bench_folder(self):
        return Path("benches") / self.cell

    @property
    def limits(self):
        return Path("signoff") / f"{self.cell}.limits.toml"

    @property
    def configuration(self):
        return Path("signoff") / f"{self.cell}.toml"

    @property
    def schematic_template(self):
        return f"{self.cell}.sch.j2"

    def bench_template(self, bench):
        return f"{bench}.sp.j2"


# BLOCKS
CSA = Block(
    cell="csa",
    ports=(Port("in", "input"), Port("out", "output"), Port("vdd", "supply"), Port("vss", "ground"),
           Port("ikrum", "current input"), Port("ibias", "current input")),
    benches=("step", "loop", "noise", "leak", "supply"),
    sizing="csa",
    layout_nets={"input": "in", "ground": "vss", "output": "out", "pair_gate": "vref"},
)

# The bandgap is described ahead of its sizing, templates and layout, which do not exist yet.
BANDGAP = Block(
    cell="bandgap",
    ports=(Port("vref", "output"), Port("ikrum", "current output"), Port("vdd", "supply"), Port("vss", "ground")),
    benches=("dc", "tempco", "line", "psrr", "startup"),
)

BLOCKS = {block.cell: block for block in (CSA, BANDGAP)}


def block(name):
    if name not in BLOCKS:
        raise BlockError(f"no block {name}; the blocks are {' and '.join(BLOCKS)}")
    return BLOCKS[name]
