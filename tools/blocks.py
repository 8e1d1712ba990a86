#!/usr/bin/env python3
"""Block simulations at one corner that give the real-number model its parameters."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the model's parameter names, in the order they are written
NAMES = [
    "temp_k", "vref",
    "cs1", "cint1", "cref1", "ccds1", "cs2", "cint2", "cref2",
    "ota1_gain_db_0", "ota1_gain_db_300", "ota1_gain_db_600",
    "ota2_gain_db_0", "ota2_gain_db_300", "ota2_gain_db_600",
    "ota1_clip", "ota2_clip",
    "int1_settle_err", "int2_settle_err",
    "ota_noise_vrms", "comp_offset", "comp_hyst", "int1_loss", "kt_noise",
]

# capacitor roles by the pair of nets each unit joins, per side
ROLES = {
    "int1_sw": {
        "cs1": [("SP", "AP"), ("SN", "AN")],
        "cint1": [("IP", "JP"), ("IN", "JN")],
        "cref1": [("SP", "RP"), ("SN", "RN")],
        "ccds1": [("SP", "XP"), ("SN", "XN")],
    },
    "int2_sw": {
        "cs2": [("BP", "AP"), ("BN", "AN")],
        "cint2": [("SP", "OUTP"), ("SN", "OUTN")],
        "cref2": [("BP", "RP"), ("BN", "RN")],
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice lines that void a run; a failed meas is left to the deck, which then
# prints nothing
FAILURES = re.compile(
    r"simulation\(s\) aborted|timestep too small|error on line|unknown subckt"
    r"|could not find a valid modelname|fatal error|no such vector|can't find model",
    re.IGNORECASE)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BlockError(f"can't read {text!r} as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_figures(text, names):
    """The figures printed as "name = number"; a missing, repeated or unreadable one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BlockError(f"{name}: can't read {field!r} as a number")
        if not math.isfinite(value):
            raise BlockError(f"{name}: {field} is not a finite number")
        if name in found:
            raise BlockError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("not printed: " + ", ".join(missing))
    return found


def check_log(text):
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise BlockError(f"ngspice: {line.strip()}")


class Corner:
    """Where a command bench runs, from the environment that signoff sets."""

    def __init__(self, directory, header, netlist, name, temp, vdd, vref):
        self.dir = Path(directory)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.name = name
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.vref = float(vref)
        self.cpu = {}

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF"]
        missing = [key for key in keys if not environment.get(key)]
        if missing:
            raise BlockError("not set: " + ", ".join(missing))
        return cls(*(environment[key] for key in keys))

    def deck(self, name, title, body):
        path = self.dir / f"{name}.sp"
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"']
        path.write_text("\n".join(lines + list(body)) + "\n")
        return path

    def simulate(self, name, title, body, timeout=900):
        """Run one deck with ngspice -b in the corner's folder and return its output."""
        path = self.deck(name, title, body)
        log = self.dir / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{name}: ngspice ran over {timeout} s")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = result.stdout + result.stderr
        log.write_text(text)
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        try:
            check_log(text)
        except BlockError as error:
            raise BlockError(f"{name}: {error}, see {log}")
        return text


def project_deck(name, params=None):
    """A deck of bench/ without its title line, its project includes made absolute,
    and the .param values named in params replaced (each must occur exactly once)."""
    lines = (ROOT / "bench" / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"^\.include\s+((?:netlist|bench)/\S+)\s*$", line, re.IGNORECASE)
        if match:
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    for key, value in (params or {}).items():
        pattern = re.compile(rf"(?<=\s){re.escape(key)}=\S+")
        hits = [index for index, line in enumerate(body)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise BlockError(f"bench/{name}: .param {key} occurs {len(hits)} times")
        body[hits[0]] = pattern.sub(f"{key}={value}", body[hits[0]], count=1)
    return body


# ---- capacitors ----

def subcircuit_lines(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    found = False
    lines = []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            inside = found = True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return lines


def mim_units(lines):
    """(net, net, w, l, m) of every cap_cmim instance."""
    units = []
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "xX" or "cap_cmim" not in [field.lower() for field in fields]:
            continue
        params = {}
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise BlockError(f"cap_cmim without w and l: {line.strip()}")
        units.append((fields[1].upper(), fields[2].upper(), spice_number(params["w"]),
                      spice_number(params["l"]), int(spice_number(params.get("m", "1")))))
    return units


def capacitor_layout(netlist_text):
    """Per role and side, the list of (w, l, m) units; every role needs units on both sides."""
    layout = {}
    for cell, roles in ROLES.items():
        units = mim_units(subcircuit_lines(netlist_text, cell))
        for role, sides in roles.items():
            layout[role] = []
            for pair in sides:
                wanted = {pair[0], pair[1]}
                chosen = [(w, l, m) for a, b, w, l, m in units if {a, b} == wanted]
                if not chosen:
                    raise BlockError(f"{cell}: no cap_cmim between {pair[0]} and {pair[1]} for {role}")
                layout[role].append(chosen)
    return layout


def capacitors(corner):
    """Each role's capacitance per side, the two sides averaged, with every unit
    size measured at the corner in the kit's own cap_cmim model."""
    layout = capacitor_layout(corner.netlist.read_text())
    sizes = sorted({(w, l) for sides in layout.values() for side in sides for w, l, m in side})
    body = []
    for index, (w, l) in enumerate(sizes):
        body.append(f"xunit{index} u{index} 0 cap_cmim w={w:.6g} l={l:.6g}")
        body.append(f"vunit{index} u{index} 0 dc 0 ac 1")
    body += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        body.append(f"let unit{index} = imag(-i(vunit{index})) / (2*pi*1e6)")
        body.append(f"echo \"unit{index} = $&unit{index}\"")
    body += [".endc", ".end"]
    text = corner.simulate("capacitors", "cap_cmim units at the corner", body, timeout=120)
    measured = read_figures(text, [f"unit{index}" for index in range(len(sizes))])
    unit = {size: measured[f"unit{index}"] for index, size in enumerate(sizes)}
    if min(unit.values()) <= 0:
        raise BlockError("a cap_cmim unit reads zero or negative")
    values = {}
    for role, sides in layout.items():
        totals = [sum(unit[(w, l)] * m for w, l, m in side) for side in sides]
        values[role] = sum(totals) / len(totals)
    return values


# ---- block runs ----

def ota_gains(corner, ota):
    text = corner.simulate(f"{ota}_ac", f"{ota} gain against output swing",
                           project_deck(f"{ota}_ac.sp"))
    found = read_figures(text, ["gain_db", "gain_db_swing_300", "gain_db_swing_600"])
    return {f"{ota}_gain_db_0": found["gain_db"],
            f"{ota}_gain_db_300": found["gain_db_swing_300"],
            f"{ota}_gain_db_600": found["gain_db_swing_600"]}


def settling(corner):
    text = corner.simulate("settle", "int1 and int2 settling", project_deck("model_settle.sp"))
    return read_figures(text, ["int1_settle_err", "int2_settle_err"])


def noise(corner, caps):
    # noise.sp refers OTA1's noise to the input by (cs + cref) / cs
    body = project_deck("noise.sp", {"cs": f"{caps['cs1']:.6g}", "cref": f"{caps['cref1']:.6g}"})
    text = corner.simulate("noise", "ota1 input-referred noise", body)
    found = read_figures(text, ["vn_ota_uvrms"])
    return {"ota_noise_vrms": found["vn_ota_uvrms"] * 1e-6}


def comparator(corner):
    text = corner.simulate("comp", "comparator offset and hysteresis", project_deck("comp.sp"))
    found = read_figures(text, ["offset_mv", "hysteresis_mv"])
    return {"comp_offset": found["offset_mv"] * 1e-3, "comp_hyst": found["hysteresis_mv"] * 1e-3}


def leak(corner):
    # the first clock held at the peak is the one the model's int1_loss means
    body = project_deck("int1_leak.sp", {"nhold": "1"})
    text = corner.simulate("int1_leak", "int1 held at the w1 peak", body)
    found = read_figures(text, ["cint_loss_mv"])
    return {"int1_loss": found["cint_loss_mv"] * 1e-3}


def model_parameters(corner):
    """Every parameter of the model from block runs at the corner. The output
    clip levels are left at the model's default, since the gain table already
    compresses the output."""
    params = {"temp_k": corner.temp + 273.15, "vref": corner.vref}
    caps = capacitors(corner)
    params.update(caps)
    params.update(ota_gains(corner, "ota1"))
    params.update(ota_gains(corner, "ota2"))
    params.update(settling(corner))
    params.update(noise(corner, caps))
    params.update(comparator(corner))
    params.update(leak(corner))
    params["kt_noise"] = 1
    return params


def format_parameters(params):
    """The parameter file's text; an unknown name or a value that is not a finite number is an error."""
    lines = []
    for name, value in params.items():
        if name not in NAMES:
            raise BlockError(f"unknown model parameter {name}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise BlockError(f"{name}: {value!r} is not a number")
        if not math.isfinite(number):
            raise BlockError(f"{name}: {value!r} is not a finite number")
        lines.append(f"{name} {number:.9g}")
    order = {name: index for index, name in enumerate(NAMES)}
    lines.sort(key=lambda line: order[line.split()[0]])
    return "".join(line + "\n" for line in lines)


def write_parameters(path, params, comment=None):
    text = format_parameters(params)
    if comment:
        text = "".join(f"# {line}\n" for line in comment.splitlines()) + text
    Path(path).write_text(text)
    return text


def report_cpu(corner, file=sys.stdout):
    for name, seconds in corner.cpu.items():
        print(f"cpu {name}: {seconds:.1f} s", file=file)
