"""Loop stability of both integrators"""

import re
import sys

import spice_run
from spice_run import RunError, log

INT2_SCHEMATIC = spice_run.ROOT / "cells" / "eb_int2.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Every configuration of the static phases that the controller holds for a
# period or longer, with the loops measured in it. Integrator 1 has no
# differential loop while Cf1 and the autozero switches are both open. The
# sampler's own phases reach the integrators only through transfer1, so hold
# also stands for the periods of excite.
CONFIGS = [
    # name, phases high, loops measured
    ("cf1_open", ["hold1"], ["int1_cm", "int2_dm", "int2_cm"]),
    ("autozero", ["hold1", "az1", "share", "purge"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("reset", ["hold1", "az1", "reset", "share", "purge"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("hold", [], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("transfer", ["transfer1"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("transfer_wide", ["transfer1", "span"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("sample", ["sample2"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("integrate", ["integrate2"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("strobe", ["strobe"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
    ("init", ["hold1", "az1", "reset", "init", "share", "purge"], ["int1_dm", "int1_cm", "int2_dm", "int2_cm"]),
]

# A loop that a closed switch holds down in a configuration has no gain at low
# frequency; where it reaches one at all, the margin is taken at every crossing,
# and where it never does, it cannot ring whatever its phase and counts as 180
# degrees. An output common mode held this way is not the loop's own and is not
# checked against VCM. Which loops a phase holds is read from the netlist: a
# switch of that phase from an output to VCM holds both loops of its
# integrator, and one from cmfb to its reference holds the common-mode loop.

# Nets of OTA1 in the extracted front end that the probes cut, with the model of
# the OTA's devices whose gates sit on them: the input pair and the folding sinks.
# Every other device and wire capacitance on these nets is the network's side.
PROBED_NETS = {"xint1_gatep": "sg13_lv_pmos", "xint1_gaten": "sg13_lv_pmos", "xint1_cmfb": "sg13_lv_nmos"}
PROBE_NODES = {"xint1_gatep": ("x1p", "y1ip"), "xint1_gaten": ("x1n", "y1in"), "xint1_cmfb": ("x1c", "y1c")}
EXTRACTED_VBCM = "xint1_vbcm"

# Nodes that only switches and capacitors hold, as named inside the network of
# the schematic and inside the extracted front end, with the level of each
EXTRACTED_FLOATING = {
    "topp": "vcm", "topn": "vcm",
    "xint1_xnetwork_vg1p": "vcm", "xint1_xnetwork_vg1n": "vcm",
    "xint1_xnetwork_platep": "vcm", "xint1_xnetwork_platen": "vcm",
    "xint1_xnetwork_cmsp": "vcm", "xint1_xnetwork_cmsn": "vcm",
    "xint1_xnetwork_cmfbp": "vbcm1", "xint1_xnetwork_cmfbn": "vbcm1",
}
SCHEMATIC_FLOATING = {
    "vg1p": "vcm", "vg1n": "vcm", "platep": "vcm", "platen": "vcm",
    "cmsp": "vcm", "cmsn": "vcm", "cmfbp": "vbcm1", "cmfbn": "vbcm1",
}
INT2_FLOATING = {
    "topp": "vcm", "topn": "vcm", "bottomp": "vcm", "bottomn": "vcm",
    "cmsp": "vcm", "cmsn": "vcm", "cmfbp": "vbcm2", "cmfbn": "vbcm2",
}

# A free loop needs this much gain and a phase near its sign at 10 kHz
LEAST_LOW_GAIN = 10.0
LARGEST_LOW_PHASE = 100.0
# largest offset of a free output common mode from VCM, and least bias current
LARGEST_COMMON_MODE_ERROR = 0.03
LEAST_BIAS = 0.1e-6


# netlist reading

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RunError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of each subcircuit, by lower-case name; the first definition wins as in ngspice."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RunError(f"subcircuit {words[1]} starts inside {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise RunError("an .ends without its .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise RunError(f"subcircuit {current[0]} has no .ends")
    return found


def element_nodes(line):
    """Title and nodes of an element line; the model of a subcircuit or kit device is left out."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return words[0], [word.lower() for word in words[1:-1]]
    if kind in "crlvi":
        return words[0], [word.lower() for word in words[1:3]]
    raise RunError(f"unexpected element {words[0]}")


def nets_of(body):
    nets = set()
    for line in body:
        nets.update(element_nodes(line)[1])
    return nets


def subcircuit(text, name):
    cells = subcircuits(text)
    if name not in cells:
        raise RunError(f"the netlist defines no subcircuit {name}")
    return cells[name]


# probed copy of the extracted front end

def probed_copy(text, cell, name, probed, exposed=()):
    """A copy of an extracted cell with the gates of each probed net moved to a net of their own.

    For each net of probed, the MOS devices of the given model whose gate sits on
    it are the OTA side and move to NET_ota; every other device and capacitance
    stays on NET, the network side. Both nets of each pair, then the exposed nets,
    are appended to the copy's ports. Returns the copy's text, its ports and the
    devices on each side.
    """
    ports, body = subcircuit(text, cell)
    nets = nets_of(body) | set(ports)
    require_nets(cell, nets, list(probed) + list(exposed))
    for net in probed:
        if f"{net}_ota" in nets:
            raise RunError(f"{cell} already has a net {net}_ota")
    sides = {net: {"ota": [], "network": []} for net in probed}
    lines = []
    for line in body:
        title, nodes = element_nodes(line)
        words = line.split()
        model = words[len(nodes) + 1].lower() if title[0].lower() == "x" else ""
        gate = nodes[1] if model in MOS_MODELS and len(nodes) == 4 else None

        # move the gate of an OTA device to its own net
        if gate in probed:
            if model != probed[gate]:
                raise RunError(f"{title} in {cell} is a {model} with its gate on {gate}, not a {probed[gate]}")
            sides[gate]["ota"].append(title)
            words[2] = f"{gate}_ota"
            line = " ".join(words)
            nodes = [node for index, node in enumerate(nodes) if index != 1]
        for net in probed:
            if net in nodes:
                sides[net]["network"].append(title)
        lines.append(line)
    for net, side in sides.items():
        if not side["ota"]:
            raise RunError(f"no {probed[net]} in {cell} has its gate on {net}, so the probe would cut nothing")
        if not any(title[0].lower() == "x" for title in side["network"]):
            raise RunError(f"no device of {cell} stays on the network side of {net}")
    new_ports = list(ports)
    for net in probed:
        new_ports += [net, f"{net}_ota"]
    new_ports += list(exposed)
    copy = [f".subckt {name} " + " ".join(new_ports)] + lines + [f".ends {name}"]
    return "\n".join(copy) + "\n", new_ports, sides


def tied(body, net, level, phase):
    """Whether a switch of the phase (gate on it or on its complement) joins net to level."""
    for line in body:
        title, nodes = element_nodes(line)
        words = line.split()
        if title[0].lower() != "x" or len(nodes) != 4 or words[len(nodes) + 1].lower() not in MOS_MODELS:
            continue
        if nodes[1] in (phase, f"{phase}_b") and {nodes[0], nodes[2]} == {net, level}:
            return True
    return False


def held_loops(configs, integrators):
    """The loops that each configuration's phases hold, from each integrator's switches.

    integrators maps a stage to its body and the names of its positive output,
    VCM, cmfb and cmfb reference inside that body.
    """
    held = set()
    for config, high, _ in configs:
        for stage, (body, output, vcm, cmfb, reference) in integrators.items():
            outputs = any(tied(body, output, vcm, phase) for phase in high)
            common = outputs or any(tied(body, cmfb, reference, phase) for phase in high)
            if outputs:
                held.add((config, f"int{stage}_dm"))
            if common:
                held.add((config, f"int{stage}_cm"))
    return held


# deck writing

def instance(title, cell, ports, connections, known, parameters=""):
    """An instance line of a cell; each port goes to its connection or to the bench net of its name."""
    nodes = []
    for port in ports:
        node = connections.get(port, port)
        if port not in connections and port not in known:
            raise RunError(f"the bench has no net for port {port} of {cell}")
        nodes.append(node)
    words = [title] + nodes + [cell] + ([parameters] if parameters else [])
    lines = []
    for start in range(0, len(words), 12):
        lines.append(("+ " if start else "") + " ".join(words[start:start + 12]))
    return "\n".join(lines)


def require_nets(cell, nets, names):
    missing = sorted(set(names) - set(nets))
    if missing:
        raise RunError(f"{cell} has no net {', '.join(missing)}")


def phase_sources(phases):
    lines = ["* Hold each phase input of the drivers at 0 or vdd through the 200 Ohm of a",
             "* controller output, set by a 0/1 control source."]
    for phase in phases:
        lines += [f"vctl_{phase} ctl_{phase} 0 0",
                  f"b{phase} {phase}_level 0 v = {{vdd}}*v(ctl_{phase})",
                  f"r{phase} {phase}_level {phase}_i 200"]
    return "\n".join(lines)


BRIDGE = """* Balanced bridge with 5 kOhm arms, package and pads of the bench board
rarm1 exp_board inp_board 5k
rarm2 inp_board exn_board 5k
rarm3 exp_board inn_board 5k
rarm4 inn_board exn_board 5k
rreturn exn_board 0 0.05
rexp_pkg exp_board exp_lead 0.1
lexp_pkg exp_lead exp 1n
cexp_pkg exp_lead 0 0.5p
rexn_pkg exn_board exn_lead 0.1
lexn_pkg exn_lead exn 1n
cexn_pkg exn_lead 0 0.5p
rinp_pkg inp_board inp_lead 0.1
linp_pkg inp_lead inp_pad 1n
cinp_pkg inp_lead 0 0.5p
rinn_pkg inn_board inn_lead 0.1
linn_pkg inn_lead inn_pad 1n
cinn_pkg inn_lead 0 0.5p
cpad_exp exp 0 0.3p
cpad_exn exn 0 0.3p
cpad_inp inp_pad 0 0.3p
cpad_inn inn_pad 0 0.3p
xsecondary_inp inp_pad inp 0 rppd l=2u w=1u
xsecondary_inn inn_pad inn 0 rppd l=2u w=1u
"""

PROBES = """* The probes carry no DC; x is the return side, y the OTA side.
vinj{n}p x{n}p y{n}ip dc 0 ac 0
vinj{n}n x{n}n y{n}in dc 0 ac 0
vinj{n}c x{n}c y{n}c dc 0 ac 0
iinj{n}p 0 y{n}ip dc 0 ac 0
iinj{n}n 0 y{n}in dc 0 ac 0
iinj{n}c 0 y{n}c dc 0 ac 0
"""

SURROUNDINGS = """* comparator on y1 and y2, strobe low
xcomparator vdd 0 y1p y1n y2p y2n strobe strobe_b decision eb_comparator
cdecision decision 0 5f

* wire loads of the top level, as in easbridge
cw1 y1p 0 15f
cw2 y1n 0 15f
cw3 y2p 0 10f
cw4 y2n 0 10f
cw5 vcm 0 20f

* Set the operating point that the switched capacitors hold in operation, a
* fixture of the .ac runs: OTA inputs at the crossed outputs and cmfb where the
* common-mode capacitors settle. The 1 GOhm servo resistors sit on the
* low-impedance side of each probe and act below a few kHz only. The
* common-mode servo has a gain of 10 so that the cmfb gate leakage (up to 60 pA)
* across 1 GOhm moves the output common mode by a few mV only.
bservo1p servo1p 0 v = v(y1n)
bservo1n servo1n 0 v = v(y1p)
bservo1c servo1c 0 v = v(vbcm1) + 10*(0.5*(v(y1p) + v(y1n)) - v(vcm))
rservo1p servo1p x1p 1e9
rservo1n servo1n x1n 1e9
rservo1c servo1c x1c 1e9
bservo2p servo2p 0 v = v(y2n)
bservo2n servo2n 0 v = v(y2p)
bservo2c servo2c 0 v = v(vbcm2) + 10*(0.5*(v(y2p) + v(y2n)) - v(vcm))
rservo2p servo2p x2p 1e9
rservo2n servo2n x2n 1e9
rservo2c servo2c x2c 1e9
"""


def dc_paths(nodes, start):
    """1 GOhm from each node that only switches and capacitors hold to its level, negligible above 10 kHz."""
    return [f"rdc{start + index} {node} {level} 1e9" for index, (node, level) in enumerate(nodes)]


def inject(loops, kind, on):
    lines = []
    for loop in loops:
        stage = loop[3]
        if loop.endswith("dm"):
            lines.append(f"alter {kind}inj{stage}p acmag = {0.5 if on else 0}")
            lines.append(f"alter {kind}inj{stage}n acmag = {0.5 if on else 0}")
            if on:
                lines.append(f"alter {kind}inj{stage}n acphase = 180")
        else:
            lines.append(f"alter {kind}inj{stage}c acmag = {1 if on else 0}")
    return lines


def measure_lines(config, loops):
    """Control lines of one configuration's loop gains, by voltage and current injection."""
    lines = ["* inject voltage into every loop at once; the loops do not couple"]
    lines += inject(loops, "v", True)
    lines += ["ac dec 20 10k 100meg", "set voltage_plot = $curplot"]
    for loop in loops:
        stage = loop[3]
        if loop.endswith("dm"):
            lines.append(f"let tv_{loop} = -(v(x{stage}p) - v(x{stage}n))/(v(y{stage}ip) - v(y{stage}in))")
        else:
            lines.append(f"let tv_{loop} = -v(x{stage}c)/v(y{stage}c)")
    lines += inject(loops, "v", False)
    lines += ["", "* then current"]
    lines += inject(loops, "i", True)
    lines += ["ac dec 20 10k 100meg"]
    lines += inject(loops, "i", False)
    lines.append("")
    for loop in loops:
        stage = loop[3]
        lines.append(f"* margin of {config} {loop}")
        if loop.endswith("dm"):
            lines.append(f"let ireturn = i(vinj{stage}p) - i(vinj{stage}n)")
        else:
            lines.append(f"let ireturn = i(vinj{stage}c)")
        lines += [
            "let ti = -ireturn/(1 + ireturn)",
            f"let tv = {{$voltage_plot}}.tv_{loop}",
            "let loop_gain = (tv*ti - 1)/(tv + ti + 2)",
            "let gain_mag = mag(loop_gain)",
            "let gain_phase = 180/pi*cph(loop_gain)",
            "* margin at every unity-gain crossing, the smallest kept",
            "let crossing = -1",
            "let margin = 999",
            "let point = 1",
            "while point < length(gain_mag)",
            "  if (gain_mag[point] - 1)*(gain_mag[point - 1] - 1) < 0",
            "    let share = log(gain_mag[point - 1])/(log(gain_mag[point - 1]) - log(gain_mag[point]))",
            "    let crossing = real(frequency[point - 1])*(real(frequency[point])/real(frequency[point - 1]))^share",
            "    let phase_there = gain_phase[point - 1] + share*(gain_phase[point] - gain_phase[point - 1])",
            "    let margin_there = 180 + phase_there",
            "    if phase_there > 0",
            "      let margin_there = 180 - phase_there",
            "    end",
            "    if margin_there < margin",
            "      let margin = margin_there",
            "    end",
            "  end",
            "  let point = point + 1",
            "end",
            "let low_gain = gain_mag[0]",
            "let low_phase = gain_phase[0]",
            "let peak = maximum(gain_mag)",
            f'echo "loop {config} {loop} low_gain $&low_gain low_phase $&low_phase peak $&peak '
            'crossing $&crossing margin $&margin"',
            "",
        ]
    return lines


def control_lines(configs, phases):
    lines = [".control"]
    for config, high, loops in configs:
        lines.append(f"* configuration {config}")
        for phase in phases:
            lines.append(f"alter vctl_{phase} dc = {1 if phase in high else 0}")
        lines += [
            "op",
            "let y1_common = (v(y1p) + v(y1n))/2",
            "let y2_common = (v(y2p) + v(y2n))/2",
            "let vcm_level = v(vcm)",
            "let ib1_level = i(vmeter1)",
            "let ib2_level = i(vmeter2)",
            f'echo "point {config} y1 $&y1_common y2 $&y2_common vcm $&vcm_level '
            'ib1 $&ib1_level ib2 $&ib2_level"',
            "",
        ]
        lines += measure_lines(config, loops)
    lines.append(".endc")
    return "\n".join(lines)


def write_deck(environment, netlist_text, int2_text):
    """Write the bench deck into the run folder; returns the deck's path and where each integrator comes from."""
    directory = environment["directory"]
    cells = subcircuits(netlist_text)
    driver_ports = subcircuit(netlist_text, "eb_drivers")[0]
    phases = [port[:-2] for port in driver_ports if port.endswith("_i")]
    missing = sorted({phase for _, high, _ in CONFIGS for phase in high} - set(phases))
    if missing:
        raise RunError(f"eb_drivers has no input for {', '.join(missing)}")
    known = {"vdd", "inp", "inn", "exp", "exn", "y1p", "y1n", "y2p", "y2n", "vcm"}
    known |= {name for phase in phases for name in (phase, f"{phase}_b", f"{phase}_i")}

    # integrator 1 from the extraction where the netlist holds it, else from the schematic
    front = []
    if "eb_int1_network" in cells:
        source = "schematic eb_int1 (its network beside eb_ota with estimated wire loads)"
        network_ports, network_body = cells["eb_int1_network"]
        require_nets("eb_int1_network", nets_of(network_body), SCHEMATIC_FLOATING)
        front.append("* bridge excitation and sampling network on the top plates")
        front.append(instance("xsampler", "eb_sampler", subcircuit(netlist_text, "eb_sampler")[0], {"vss": "0"},
                              known | {"topp", "topn"}))
        front.append("")
        front.append("* Integrator 1: network and OTA1 with probes at the OTA inputs and cmfb pin.")
        front.append(instance("xnet1", "eb_int1_network", network_ports,
                              {"vss": "0", "gatep": "x1p", "gaten": "x1n", "cmfb": "x1c", "vbcm": "vbcm1"},
                              known | {"topp", "topn"}))
        front.append("xota1 vdd 0 y1ip y1in y1p y1n y1c vbcm1 ibias1 eb_ota branch=2")
        floating = [(f"xnet1.{node}", level) for node, level in SCHEMATIC_FLOATING.items()]
        floating += [("topp", "vcm"), ("topn", "vcm")]
        int1 = (network_body, "y1p", "vcm", "cmfb", "vbcm")
    elif "eb_frontend" in cells:
        source = "extracted eb_frontend (OTA1 and its network as drawn)"
        text, ports, sides = probed_copy(netlist_text, "eb_frontend", "eb_frontend_probed", PROBED_NETS,
                                         [EXTRACTED_VBCM])
        for net, side in sides.items():
            log(f"{net}: probe between {len(side['network'])} network elements "
                f"and the gates of {', '.join(side['ota'])}")
        require_nets("eb_frontend", nets_of(subcircuit(netlist_text, "eb_frontend")[1]), EXTRACTED_FLOATING)
        copy_path = directory / "eb_frontend_probed.spice"
        copy_path.write_text("* eb_frontend with OTA1's inputs and cmfb cut for the probes\n" + text)
        front.append(f".include {copy_path}")
        front.append("")
        front.append("* Bridge sampling and integrator 1 as drawn, with probes at OTA1's inputs and cmfb pin.")
        connections = {"vss": "0", "ibias": "ibias1", EXTRACTED_VBCM: "vbcm1"}
        for net, (network_node, ota_node) in PROBE_NODES.items():
            connections[net] = network_node
            connections[f"{net}_ota"] = ota_node
        front.append(instance("xfrontend", "eb_frontend_probed", ports, connections, known))
        floating = [(f"xfrontend.{node}", level) for node, level in EXTRACTED_FLOATING.items()]
        int1 = (subcircuit(netlist_text, "eb_frontend")[1], "y1p", "vcm", "xint1_cmfb", EXTRACTED_VBCM)
    else:
        raise RunError("the netlist defines neither eb_frontend nor eb_int1_network")

    int2_ports, int2_body = subcircuit(int2_text, "eb_int2_network")
    require_nets("eb_int2_network", nets_of(int2_body), INT2_FLOATING)
    floating += [(f"xnet2.{node}", level) for node, level in INT2_FLOATING.items()]
    held = held_loops(CONFIGS, {"1": int1, "2": (int2_body, "y2p", "vcm", "cmfb", "vbcm")})

    deck = [
        "* Loop stability of both integrators",
        f".include {INT2_SCHEMATIC}",
        "",
        ".option method=gear reltol=1e-4 rshunt=1e12",
        "",
        "* supply, bias and common mode from the chip's generator",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vcm ib1 ib2 eb_bias",
        "vmeter1 ibias1 ib1 0",
        "vmeter2 ibias2 ib2 0",
        "",
        phase_sources(phases),
        "",
        "* phase buffers",
        instance("xdrivers", "eb_drivers", driver_ports, {"vss": "0"}, known),
        "",
        "xexcite vdd 0 excite_b exp exn transfer1 eb_excite",
        "",
        BRIDGE,
        "\n".join(front),
        PROBES.format(n=1),
        "* Integrator 2 on y1, same probes",
        instance("xnet2", "eb_int2_network", int2_ports,
                 {"vss": "0", "gatep": "x2p", "gaten": "x2n", "cmfb": "x2c", "vbcm": "vbcm2"}, known),
        "xota2 vdd 0 y2ip y2in y2p y2n y2c vbcm2 ibias2 eb_ota branch=1",
        PROBES.format(n=2),
        SURROUNDINGS,
        "* Give the nodes that only switches and capacitors hold a DC path, so that",
        "* the operating point converges; 1 GOhm is negligible above 10 kHz.",
        "\n".join(dc_paths(floating, 1)),
        "",
        control_lines(CONFIGS, phases),
        "",
        ".end",
    ]
    path = directory / "stability_bench.sp"
    path.write_text("\n".join(deck) + "\n")
    sources = {"int1": source, "int2": "schematic eb_int2 with eb_ota and its estimated wire loads"}
    return path, sources, held


# results

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_results(output):
    """Operating points and loop figures that the deck echoed, by configuration and loop."""
    points = {}
    for match in re.finditer(rf"(?m)^point (\w+) y1 ({NUMBER}) y2 ({NUMBER}) vcm ({NUMBER}) "
                             rf"ib1 ({NUMBER}) ib2 ({NUMBER})\s*$", output):
        points[match[1]] = dict(zip(("y1", "y2", "vcm", "ib1", "ib2"), map(float, match.groups()[1:])))
    loops = {}
    for match in re.finditer(rf"(?m)^loop (\w+) (int[12]_[dc]m) low_gain ({NUMBER}) low_phase ({NUMBER}) "
                             rf"peak ({NUMBER}) crossing ({NUMBER}) margin ({NUMBER})\s*$", output):
        loops[(match[1], match[2])] = dict(zip(("low_gain", "low_phase", "peak", "crossing", "margin"),
                                               map(float, match.groups()[2:])))
    return points, loops


def loop_margin(config, loop, figures, held):
    """Phase margin of one loop in degrees, or an error where the loop's figures make no sense.

    A held loop that never reaches a gain of one counts as 180 degrees.
    """
    tag = f"{config} {loop}"
    if held:
        if figures["crossing"] < 0:
            if figures["peak"] < 1:
                return 180.0
            raise RunError(f"{tag} is held but its gain never falls to one")
        return figures["margin"]
    if figures["crossing"] < 0:
        raise RunError(f"{tag} has no unity-gain crossing")
    if figures["low_gain"] < LEAST_LOW_GAIN or abs(figures["low_phase"]) > LARGEST_LOW_PHASE:
        raise RunError(f"{tag} has a gain of {figures['low_gain']:.3g} at {figures['low_phase']:.1f} deg at "
                       "10 kHz, too little or of the wrong sign")
    return figures["margin"]


def check_point(config, point, held):
    """An error where a free output common mode is off VCM or the bias has not started."""
    for stage in "12":
        error = abs(point[f"y{stage}"] - point["vcm"])
        if (config, f"int{stage}_cm") not in held and error > LARGEST_COMMON_MODE_ERROR:
            raise RunError(f"{config}: integrator {stage}'s output common mode is {error * 1e3:.1f} mV off VCM")
    if min(point["ib1"], point["ib2"]) < LEAST_BIAS:
        raise RunError(f"{config}: the bias has not started")


def margins(output, configs, held):
    """Margin of every configuration and loop, all of them read, in the order of configs."""
    points, loops = read_results(output)
    result = {}
    for config, _, measured in configs:
        if config not in points:
            raise RunError(f"no operating point of {config} in the output")
        check_point(config, points[config], held)
        for loop in measured:
            if (config, loop) not in loops:
                raise RunError(f"no margin of {config} {loop} in the output")
            result[(config, loop)] = loop_margin(config, loop, loops[(config, loop)], (config, loop) in held)
    return result


def worst(values, kinds):
    """Smallest margin over the loops of the given kinds and the configuration that has it."""
    chosen = [(value, config) for (config, loop), value in values.items() if loop in kinds]
    if not chosen:
        raise RunError(f"no margin of {', '.join(kinds)}")
    value, config = min(chosen)
    return value, config


FIGURES = [
    ("int1_pm_deg", ["int1_dm"]),
    ("int2_pm_deg", ["int2_dm"]),
    ("int1_cm_pm_deg", ["int1_cm"]),
    ("int2_cm_pm_deg", ["int2_cm"]),
    ("cm_pm_deg", ["int1_cm", "int2_cm"]),
]


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    netlist_text = environment["netlist"].read_text()
    path, sources, held = write_deck(environment, netlist_text, INT2_SCHEMATIC.read_text())
    for stage, source in sources.items():
        print(f"{stage} figures from the {source}")
    for config, _, loops in CONFIGS:
        log(f"{config}: held {', '.join(loop for loop in loops if (config, loop) in held) or 'nothing'}")
    output = spice_run.run_deck(directory, path, "stability", environment, {"vdd": environment["vdd"]})
    values = margins(output, CONFIGS, held)
    for (config, loop), value in values.items():
        print(f"{config}_{loop}_pm_deg = {value:.3f}")
    for name, kinds in FIGURES:
        value, config = worst(values, kinds)
        log(f"{name}: {value:.2f} deg in {config}")
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
