"""Sign-off run results and the netlist behind each row."""

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class RunError(ValueError):
    """A configuration or run output that cannot be trusted."""


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(?P<state>met|missed|not measured|measured)(?: on the [a-z ]+?)?(?P<stretch> \(stretch\))?$")
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?P<rest>(?: spd=[01]| temp=-?\d+| sample \d+)*)"
                   r"(?:, (?P<statistic>3sigma) of (?P<count>\d+) samples)?$")

# The logic's gate view, made by the Makefile's gates target, which a deck includes to run the
# routed logic as its kit cells extracted from the kit's layouts, with the routed wiring
GATE_VIEW = "build/logic/binas_logic_gates.spice"
GATE_LABEL = "logic as extracted kit cells"

# Command benches that simulate no netlist of the library
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed netlist"}


@dataclass
class Spec:
    name: str
    about: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    project: Path
    specs: list
    benches: dict
    drawn: dict
    corners: list


@dataclass
class Row:
    spec: Spec
    limit: str
    worst: str
    where: str
    state: str
    values: list = field(default_factory=list)
    source: str = ""


@dataclass
class Value:
    corner: str
    spd: int = None
    sample: int = None
    statistic: str = None
    value: float = math.nan


def load_config(path, project):
    """The [[spec]] rows (included file first), benches, drawn cells and corners of a configuration."""
    project = Path(project)
    full = project / path
    if not full.is_file():
        raise RunError(f"{full}: no such configuration")
    top = tomllib.loads(full.read_text())
    parts = []
    if "include" in top:
        included = project / top["include"]
        if not included.is_file():
            raise RunError(f"{included}: the included limits file is missing")
        parts.append((tomllib.loads(included.read_text()), True))
    parts.append((top, False))
    specs, corners = [], []
    for part, locked in parts:
        corners += part.get("corner", [])
        for entry in part.get("spec", []):
            specs.append(Spec(entry["name"], entry["about"], entry["figure"], entry.get("min"), entry.get("max"),
                              entry.get("unit", ""), bool(entry.get("stretch", False)), locked))
    abouts = [spec.about for spec in specs]
    if len(set(abouts)) != len(abouts):
        raise RunError(f"{full}: two rows share one about text, so the run's table cannot name them")
    library = top.get("library", {})
    drawn = {}
    if "layout" in library:
        drawn = {cell: library["layout"].replace("{cell}", cell) for cell in library.get("cells", [])}
    for cell in top.get("cell", []):
        if "layout" in cell:
            drawn[cell["name"]] = cell["layout"]
    benches = {bench["name"]: bench for bench in top.get("bench", [])}
    return Config(Path(path).stem, project, specs, benches, drawn, corners)


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def deck_contents(deck, project):
    """Subcircuits instantiated anywhere in a deck and its includes, and the included paths.

    An included file that is missing fails, unless it lies under build/, where the Makefile
    makes it.
    """
    project = Path(project).resolve()
    cells, included, seen = set(), set(), set()
    pending = [Path(deck).resolve()]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() in (".include", ".inc") and len(words) > 1:
                name = words[1].strip("'\"")
                places = [(path.parent / name).resolve(), (project / name).resolve()]
                found = [place for place in places if place.is_file()]
                place = found[0] if found else places[0]
                try:
                    relative = place.relative_to(project).as_posix()
                except ValueError:
                    relative = place.as_posix()
                if found:
                    pending.append(place)
                elif not relative.startswith("build/"):
                    raise RunError(f"{path}: included file {name} is missing")
                included.add(relative)
            elif words[0][0].lower() == "x":
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    cells.add(names[-1])
    return cells, included


def bench_source(config, bench):
    """The netlist behind a bench's figures, from its deck and the configuration's layout keys."""
    if bench in ("model", "logic") and "binas_cdac" in config.drawn:
        # Both command benches run the model, which takes its bit weights from the array in the
        # run's netlist
        return COMMAND_SOURCES[bench] + (", " if bench == "model" else ", model ") + "weights from the extracted array"
    if bench not in config.benches:
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        raise RunError(f"{config.name}: no [[bench]] named {bench}, so its source is unknown")
    entry = config.benches[bench]
    if "deck" not in entry:
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        raise RunError(f"{config.name}: bench {bench} has no deck and is not a known command bench")
    deck = config.project / entry["deck"]
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    cells, included = deck_contents(deck, config.project)
    drawn = sorted(cell for cell in cells if cell in config.drawn)
    parts = [("extracted array" if cell == "binas_cdac" else f"extracted {cell}") for cell in drawn] or ["schematic"]
    if GATE_VIEW in included:
        parts.append(GATE_LABEL)
    return ", ".join(parts)


def check_evidence(config, bench, source, spec_dir):
    """Fails when the run's own netlists disagree with the source that the configuration gives."""
    folders = sorted((Path(spec_dir) / bench).glob("*/cells.spice"))
    for cells in folders:
        text = cells.read_text(errors="replace")
        if GATE_LABEL in source:
            deck = (cells.parent / "run.sp").read_text(errors="replace") if (cells.parent / "run.sp").is_file() else ""
            if ".subckt binas_hd_" not in deck + text or re.search(r"^x\S*\s.*\ssky130_fd_sc_hd__\w+\s*$", deck + text, re.M | re.I):
                raise RunError(f"{cells.parent}: the logic is not the extracted kit cells that the configuration gives")
        for cell in config.drawn:
            extracted = f"* {cell}, extracted by" in text
            expected = ("extracted array" if cell == "binas_cdac" else f"extracted {cell}") in source
            if extracted != expected and (expected or f".subckt {cell} " in text):
                raise RunError(f"{cells}: {cell} is {'extracted' if extracted else 'a schematic'} in the run, "
                               f"but the configuration gives {source}")
    return len(folders)


def split_table_line(line, number, path):
    if not (line.startswith("|") and line.endswith("|")):
        raise RunError(f"{path}:{number}: not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path, config):
    """The rows of a run's spec/table.md, in order, matched to the configuration's rows by their text."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such table")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise RunError(f"{path}: the last line has no line break, so the table was cut")
    lines = text.splitlines()
    if len(lines) < 3 or split_table_line(lines[0], 1, path) != TABLE_HEADER:
        raise RunError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if set(lines[1].replace("|", "").strip()) != {"-"}:
        raise RunError(f"{path}:2: no separator line")
    by_about = {spec.about: spec for spec in config.specs}
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line, number, path)
        if len(cells) != len(TABLE_HEADER):
            raise RunError(f"{path}:{number}: {len(cells)} cells where the header has {len(TABLE_HEADER)}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in by_about:
            raise RunError(f"{path}:{number}: row {about[:50]!r} is not in {config.name}")
        match = STATUS.match(status)
        if not match:
            raise RunError(f"{path}:{number}: status {status!r} is not met, missed, measured or not measured")
        if match["state"] != "not measured":
            try:
                float(worst)
            except ValueError:
                raise RunError(f"{path}:{number}: worst figure {worst!r} is not a number") from None
        rows.append(Row(by_about[about], limit, worst, where, match["state"]))
    names = [row.spec.name for row in rows]
    missing = [spec.name for spec in config.specs if spec.name not in names]
    if missing or len(set(names)) != len(names):
        raise RunError(f"{path}: rows missing or repeated ({', '.join(missing) or 'repeated'})")
    return rows


def parse_where(where):
    match = WHERE.match(where)
    if not match:
        raise RunError(f"place {where!r} is not a corner with spd, temp, sample or 3sigma")
    item = Value(match["corner"], statistic=match["statistic"])
    for word in match["rest"].split():
        if word.startswith("spd="):
            item.spd = int(word[4:])
    sample = re.search(r"sample (\d+)", match["rest"])
    if sample:
        item.sample = int(sample[1])
    return item


def read_values(path, rows):
    """Every value of values.csv, attached to its row; a measured row must have values."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such values file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise RunError(f"{path}: the last line has no line break, so the file was cut")
    records = list(csv.reader(io.StringIO(text)))
    if not records or records[0] != VALUES_HEADER:
        raise RunError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    by_name = {row.spec.name: row for row in rows}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, value, _, _ = record
        if name not in by_name:
            raise RunError(f"{path}:{number}: row {name!r} is not in the table")
        try:
            number_value = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise RunError(f"{path}:{number}: value {value!r} is not finite")
        item = parse_where(where)
        item.value = number_value
        by_name[name].values.append(item)
    for row in rows:
        if row.state != "not measured" and not row.values:
            raise RunError(f"{path}: row {row.spec.name} is {row.state} but has no value")
    return rows


def read_pending(path):
    """Keys and reasons of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such pending list")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise RunError(f"{path}:{number}: a key without a reason")
        entries[words[0]] = words[1].strip()
    return entries


def read_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no report, so the run's verdict is unknown")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no verdict ({error})") from None
    return verdict


def load_run(config_path, project, run_dir):
    """A configuration's rows with their values, sources and the run's verdict."""
    config = load_config(config_path, project)
    run_dir = Path(run_dir)
    rows = read_values(run_dir / "spec" / "values.csv", read_table(run_dir / "spec" / "table.md", config))
    sources = {}
    for row in rows:
        bench = row.spec.bench
        if bench not in sources:
            sources[bench] = bench_source(config, bench)
            check_evidence(config, bench, sources[bench], run_dir / "spec")
        row.source = sources[bench]
    return config, rows, read_verdict(run_dir / "report.json")
