#!/usr/bin/env python3
# IF hybrid fit

import argparse
import math
import sys
from pathlib import Path

import numpy as np

F0 = 300e6
Q = 10.0
Z0 = 100.0
SECTIONS = 3
CAP_AREA = 1.5e-15          # F/um2, cap_cmim typical
CAP_EDGE = 40e-18           # F/um of perimeter, not scaled by the corner
MAX_DEVICE_UM2 = 5625.0
MAX_TOTAL_UM2 = 70000.0
MIN_CAP = 20e-15            # a fitted cap below this is left out
MIN_COUPLING = 0.01         # a fitted k below this is drawn as two plain inductors
BLEED_OHM = 10.4e3          # rppd w=0.5u l=20u
BLEED_NODE = 1

# Mixer pair's admittance at ports 2 and 3 at 300 MHz by corner, in mS, from the
# mixer_ports bench (mixers switching on an ideal LO at the corner's V_MIX, with the
# hybrid of the previous fit in place, which moves it by about 2 %). The
# two mixers share the RF port, so the ports couple, and the coupling is
# antisymmetric because Q lags I by a quarter period: it favours one sideband.
YMIX_MS = {
    "tt": [[8.3337 + 0.0538j, 0.0428 - 0.0154j], [-0.0630 - 0.0152j, 8.3331 + 0.0534j]],
    "slow": [[7.8493 + 0.0621j, 0.0432 - 0.0122j], [-0.0886 - 0.0113j, 7.8497 + 0.0620j]],
    "fast": [[9.0151 + 0.0511j, 0.0486 - 0.0123j], [-0.0479 - 0.0129j, 9.0151 + 0.0509j]],
}
ZMIX = {corner: 1e3 / ((y[0][0] + y[1][1]) / 2).real for corner, y in YMIX_MS.items()}
CAP_SCALE = {"tt": 1.0, "slow": 1.1, "fast": 0.9}

# targets at 300 MHz
EPS_MAX = 0.008
PHASE_MAX = {"tt": 1.0, "slow": 2.0, "fast": 2.0}

# The LO trim nulls the receive image, which sets the LO phase error to
# -phase4. The transmit sideband is then left with phase1 - phase4, which no
# code can remove, so the two directions must agree closely.
PHASE_SPLIT_MAX = 0.3

# sidebands with the mixers as load and source: untrimmed, and after the LO
# phase that nulls the receive image
UNTRIMMED_MAX = 10 ** (-34 / 20)
TRIMMED_MAX = 10 ** (-46 / 20)
REFLECTION_MAX = 10 ** (-15 / 20)
LOSS_SCALE_DB = 1.5

# Ports 2 and 3 must look capacitive at 2xLO so that they hold the mixer's IF node over an LO cycle,
# as the large-capacitance port impedance assumes. 20 ohm is about a third of 2*R_SW at tt.
HOLD_FREQS = (4.0e9, 4.6e9)
HOLD_MAX_OHM = 20.0

# port 4 is held within 10 % of Z0 by the RX amplifier, which moves the TX balance through s41
PORT4_RANGE = (90.0, 110.0)

INDUCTORS = [f"l{i + 1}" for i in range(SECTIONS)]
COUPLINGS = [f"k{i + 1}" for i in range(SECTIONS)]
CAPS = ["c1", "c2", "c3", "c4"] + [f"cg{i}" for i in range(1, SECTIONS)] + [f"cm{i}" for i in range(SECTIONS + 1)]
NAMES = INDUCTORS + COUPLINGS + CAPS


def eq7_start():
    """Quadrelli et al., Section III-B, eq. 7 at k = 0.7, spread evenly over the sections."""
    inductance, coupling, capacitance = 37e-9, 0.7, 15e-12
    shunt = (1 - coupling) * capacitance / 2          # differential, per node
    mutual = coupling * capacitance
    values = {f"l{i + 1}": inductance / SECTIONS for i in range(SECTIONS)}
    values.update({f"k{i + 1}": coupling for i in range(SECTIONS)})
    values.update({name: shunt / (2 * SECTIONS) for name in ("c1", "c2", "c3", "c4")})
    values.update({f"cg{i}": shunt / SECTIONS for i in range(1, SECTIONS)})
    values.update({f"cm{i}": mutual / SECTIONS for i in range(1, SECTIONS)})
    values.update({"cm0": mutual / (2 * SECTIONS), f"cm{SECTIONS}": mutual / (2 * SECTIONS)})
    return np.array([values[name] for name in NAMES])


def node_a(i):
    return i


def node_b(i):
    return SECTIONS + 1 + i


PORT_NODES = [node_a(0), node_a(SECTIONS), node_b(0), node_b(SECTIONS)]


def half_circuit(values, cap_scale, freq=F0, caps=None):
    """Differential-mode half circuit.

    Winding a runs from port 1 (node a0) to port 2, winding b from port 3 (node b0) to
    port 4, both dotted at the port 1 end. Differential caps count twice in the half circuit.
    """
    named = dict(zip(NAMES, values))
    if caps is None:
        caps = {name: named[name] * cap_scale for name in CAPS}
    omega = 2 * math.pi * freq
    size = 2 * (SECTIONS + 1)
    y = np.zeros((size, size), complex)

    def stamp(i, j, admittance):
        y[i, i] += admittance
        y[j, j] += admittance
        y[i, j] -= admittance
        y[j, i] -= admittance

    # shunt caps
    for node, name in zip(PORT_NODES, ("c1", "c2", "c3", "c4")):
        y[node, node] += 2j * omega * caps[name]
    for i in range(1, SECTIONS):
        for node in (node_a(i), node_b(i)):
            y[node, node] += 2j * omega * caps[f"cg{i}"]

    # bleed resistors meet at a virtual ground in differential mode
    y[node_a(BLEED_NODE), node_a(BLEED_NODE)] += 1 / BLEED_OHM
    y[node_b(BLEED_NODE), node_b(BLEED_NODE)] += 1 / BLEED_OHM

    # coupling caps
    for i in range(SECTIONS + 1):
        stamp(node_a(i), node_b(i), 1j * omega * caps[f"cm{i}"])

    # coupled sections with their Q = 10 series resistance
    for section in range(SECTIONS):
        inductance = named[f"l{section + 1}"]
        coupling = named[f"k{section + 1}"]
        resistance = 2 * math.pi * F0 * inductance / Q
        self_z = resistance + 1j * omega * inductance
        mutual_z = 1j * omega * coupling * inductance
        incidence = np.zeros((2, size))
        incidence[0, node_a(section)], incidence[0, node_a(section + 1)] = 1, -1
        incidence[1, node_b(section)], incidence[1, node_b(section + 1)] = 1, -1
        y += incidence.T @ np.linalg.inv(np.array([[self_z, mutual_z], [mutual_z, self_z]])) @ incidence
    return y


def port_impedance(values, cap_scale, freq=F0, caps=None):
    z = np.linalg.inv(half_circuit(values, cap_scale, freq, caps))
    return 2 * z[np.ix_(PORT_NODES, PORT_NODES)]


def s_parameters(z):
    unit = np.eye(4)
    return (z - Z0 * unit) @ np.linalg.inv(z + Z0 * unit)


def figures(values, corner, z_mix=None, caps=None, z_ends=(Z0, Z0)):
    """Figures at one corner, ports 2 and 3 terminated with z_mix, ports 1 and 4 with z_ends."""
    z_mix = ZMIX[corner] if z_mix is None else z_mix
    z = port_impedance(values, CAP_SCALE[corner], caps=caps)
    s = s_parameters(z)
    terminations = np.array([z_ends[0], z_mix, z_mix, z_ends[1]])
    voltages = np.linalg.solve(np.eye(4) + z / terminations, z)
    from_port1 = voltages[2, 0] / voltages[1, 0]
    from_port4 = voltages[1, 3] / voltages[2, 3]
    v_in = np.diag(voltages)
    z_in = v_in / (1 - v_in / terminations)
    gamma_in = np.abs((z_in - Z0) / (z_in + Z0))
    return {
        "eps1": abs(from_port1) - 1,
        "phase1": math.degrees(np.angle(from_port1)) - 90,
        "eps4": abs(from_port4) - 1,
        "phase4": math.degrees(np.angle(from_port4)) - 90,
        "gamma1": gamma_in[0],
        "gamma4": gamma_in[3],
        "s": s,
        "loss_db": -10 * math.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2),
    }


def port_input_impedance(values, corner, port, freq, caps=None):
    """Impedance into one port with the other three on Z0."""
    z = port_impedance(values, CAP_SCALE[corner], freq, caps)
    others = [i for i in range(4) if i != port]
    z_oo = z[np.ix_(others, others)] + Z0 * np.eye(3)
    return z[port, port] - z[port, others] @ np.linalg.solve(z_oo, z[others, port])


def sidebands(values, corner, caps=None):
    """Receive image over wanted and transmit lower over upper sideband, as complex ratios.

    Ports 1 and 4 sit on Z0 and ports 2 and 3 on the mixer pair's admittance.
    On receive the mixers are Norton sources at ports 2 and 3, I + j Q for the
    wanted sideband and I - j Q for the image, with an LO phase error theta on
    Q. On transmit port 1 is driven and the mixers form V2 - j V3 at LO + IF and
    the conjugate pair at LO - IF. Returns the ratios at theta = 0 and at the
    theta that nulls the receive image, which is the production trim.
    """
    z = port_impedance(values, CAP_SCALE[corner], caps=caps)
    load = np.zeros((4, 4), complex)
    load[0, 0] = load[3, 3] = 1 / Z0
    load[1:3, 1:3] = np.array(YMIX_MS[corner]) * 1e-3
    network = np.linalg.inv(np.linalg.inv(z) + load)

    def ratios(theta):
        turn = np.exp(1j * theta)
        wanted = network[3, 1] + network[3, 2] * 1j * turn
        image = network[3, 1] - network[3, 2] * 1j / turn
        v2, v3 = network[1, 0], network[2, 0]
        upper = v2 - 1j / turn * v3
        lower = np.conj(v2) - 1j / turn * np.conj(v3)
        return image / wanted, lower / upper

    # the image term a - b exp(-j theta) is smallest where b exp(-j theta) lines up with a
    trim = np.angle((1j * network[3, 2]) / network[3, 1])
    return ratios(0.0), ratios(trim), math.degrees(trim)


def normalized_terms(values, caps_by_corner=None):
    """Every target as a ratio to its limit, so that 1.0 sits on the limit."""
    terms = []
    for corner in CAP_SCALE:
        caps = caps_by_corner[corner] if caps_by_corner else None
        for z_mix in (ZMIX[corner], Z0):
            fig = figures(values, corner, z_mix, caps)
            s = fig["s"]
            terms += [fig["eps1"] / EPS_MAX, fig["phase1"] / PHASE_MAX[corner],
                      fig["eps4"] / EPS_MAX, fig["phase4"] / PHASE_MAX[corner],
                      (fig["phase1"] - fig["phase4"]) / PHASE_SPLIT_MAX,
                      fig["gamma1"] / REFLECTION_MAX, fig["gamma4"] / REFLECTION_MAX]
            terms += [abs(s[i, j]) / REFLECTION_MAX for i, j in ((0, 0), (1, 1), (2, 2), (3, 3), (3, 0), (2, 1))]
        for z4 in PORT4_RANGE:
            fig = figures(values, corner, Z0, caps, z_ends=(Z0, z4))
            terms += [fig["eps1"] / EPS_MAX, fig["phase1"] / PHASE_MAX[corner]]
        terms += [abs(port_input_impedance(values, corner, port, freq, caps)) / HOLD_MAX_OHM
                  for port in (1, 2) for freq in HOLD_FREQS]
        (rx0, tx0), (rx1, tx1), _ = sidebands(values, corner, caps)
        terms += [abs(rx0) / UNTRIMMED_MAX, abs(tx0) / UNTRIMMED_MAX,
                  abs(rx1) / TRIMMED_MAX, abs(tx1) / TRIMMED_MAX]
    return np.array(terms)


def residuals(log_values):
    values = np.exp(log_values)
    # Raise each term to the 4th power so that the sum of squares acts close to a minimax.
    terms = np.abs(normalized_terms(values)) ** 4
    loss = figures(values, "tt")["loss_db"] / LOSS_SCALE_DB
    return np.append(terms, loss ** 2)


def levenberg_marquardt(x, function, iterations):
    damping = 1e-2
    r = function(x)
    cost = r @ r
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for j in range(len(x)):
            dx = np.zeros_like(x)
            dx[j] = 1e-5
            jacobian[:, j] = (function(x + dx) - r) / 1e-5
        while True:
            a = jacobian.T @ jacobian
            step = np.linalg.solve(a + damping * np.diag(np.diag(a) + 1e-12), -jacobian.T @ r)
            step = np.clip(step, -0.3, 0.3)
            r_new = function(x + step)
            cost_new = r_new @ r_new
            if cost_new < cost:
                x, r, cost = x + step, r_new, cost_new
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e10:
                return x, cost
    return x, cost


def fit(starts, seed, iterations):
    generator = np.random.default_rng(seed)
    coupling_slice = slice(SECTIONS, 2 * SECTIONS)
    candidates = [eq7_start()]
    # Random starts reach the mostly capacitive coupling that eq. 7 alone does not find.
    for _ in range(starts - 1):
        start = eq7_start() * np.exp(generator.normal(0, 0.4, len(NAMES)))
        start[coupling_slice] = generator.uniform(0.4, 0.8, SECTIONS)
        candidates.append(start)
    best = None
    for number, start in enumerate(candidates):
        x, cost = levenberg_marquardt(np.log(start), residuals, iterations)
        values = np.exp(x)
        worst = np.max(np.abs(normalized_terms(values)))
        couplings = " ".join(f"{k:.3f}" for k in values[coupling_slice])
        print(f"fit_hybrid: start {number}: cost {cost:.2f}, worst term {worst:.3f}, k {couplings}", flush=True)
        if np.all(values[coupling_slice] < 1) and (best is None or worst < best[0]):
            best = (worst, values)
    if best is None:
        sys.exit("fit_hybrid: no start converged to a physical coupling")
    return best[1]


def capacitor_devices(value):
    """Equal square cap_cmim devices in parallel, each within the area limit."""
    if value < MIN_CAP:
        return 0, 0.0
    count = math.ceil(value / (CAP_AREA * MAX_DEVICE_UM2 * 0.98))
    per_device = value / count
    side = (-4 * CAP_EDGE + math.sqrt((4 * CAP_EDGE) ** 2 + 4 * CAP_AREA * per_device)) / (2 * CAP_AREA)
    side = round(side, 2)
    if side < 1.14 or side * side > MAX_DEVICE_UM2:
        sys.exit(f"fit_hybrid: capacitor of {value:.3e} F gives a {side} um device")
    return count, side


def drawn_caps(devices, cap_scale):
    return {name: count * (CAP_AREA * cap_scale * side * side + CAP_EDGE * 4 * side)
            for name, (count, side) in devices.items()}


def cap_groups():
    """Each cap group: its node pairs with instance prefixes, and the reason for its size."""
    last = SECTIONS
    groups = {
        "c1": ([("p1_p", "p1_n", "c1_")], "port 1 shunt, fitted for match with the Q = 10 windings,\n"
               "* less what the TX driver's termination already puts across the port"),
        "c2": ([("p2_p", "p2_n", "c2_")], "port 2 shunt, also holds the I mixer IF node at 2xLO"),
        "c3": ([("p3_p", "p3_n", "c3_")], "port 3 shunt, also holds the Q mixer IF node at 2xLO"),
        "c4": ([("p4_p", "p4_n", "c4_")], "port 4 shunt, fitted for match with the Q = 10 windings,\n"
               "* less the RX amplifier's input capacitance"),
    }
    for i in range(1, SECTIONS):
        groups[f"cg{i}"] = ([(f"a{i}_p", f"a{i}_n", f"cga{i}_"), (f"b{i}_p", f"b{i}_n", f"cgb{i}_")],
                            f"shunt between sections {i} and {i + 1}")
    for i in range(SECTIONS + 1):
        a = "p1" if i == 0 else "p2" if i == last else f"a{i}"
        b = "p3" if i == 0 else "p4" if i == last else f"b{i}"
        groups[f"cm{i}"] = ([(f"{a}_p", f"{b}_p", f"cm{i}p_"), (f"{a}_n", f"{b}_n", f"cm{i}n_")],
                            f"coupling between the windings at node {i}")
    return groups


def winding_node(winding, i, polarity):
    if i == 0:
        return f"{'p1' if winding == 'a' else 'p3'}_{polarity}"
    if i == SECTIONS:
        return f"{'p2' if winding == 'a' else 'p4'}_{polarity}"
    return f"{winding}{i}_{polarity}"


def write_netlist(path, values, devices, command):
    named = dict(zip(NAMES, values))
    lines = [
        "* IF quadrature hybrid",
        f"* Generated by {command}. Do not edit by hand, run the fit again.",
        ".subckt if_hybrid p1_p p1_n p2_p p2_n p3_p p3_n p4_p p4_n vss",
    ]
    for section in range(1, SECTIONS + 1):
        inductance = named[f"l{section}"]
        coupling = named[f"k{section}"]
        resistance = 2 * math.pi * F0 * inductance / Q
        if coupling >= MIN_COUPLING:
            lines += ["", f"* section {section}, {inductance * 1e9:.2f} nH at k = {coupling:.3f}, Q = 10"]
        else:
            lines += ["", f"* section {section}, {inductance * 1e9:.2f} nH uncoupled, Q = 10",
                      "* The fit drives this k to zero, so the section is drawn as two plain series inductors."]
        for polarity in ("p", "n"):
            for winding in ("a", "b"):
                start = winding_node(winding, section - 1, polarity)
                end = winding_node(winding, section, polarity)
                inner = f"r{winding}{section}_{polarity}"
                lines += [f"l{winding}{section}_{polarity} {start} {inner} {inductance * 1e9:.3f}n",
                          f"rl{winding}{section}_{polarity} {inner} {end} {resistance:.4f}"]
            if coupling >= MIN_COUPLING:
                lines.append(f"k{section}_{polarity} la{section}_{polarity} lb{section}_{polarity} {coupling:.4f}")
    lines += [
        "",
        "* DC path between the windings",
        "* Both windings and both polarities meet at mid_dc, so every pin is on one DC net.",
        "* Each 10 kohm leg sits at a differential virtual ground and loads its node by under 1 %.",
    ]
    for winding in ("a", "b"):
        for polarity in ("p", "n"):
            node = winding_node(winding, BLEED_NODE, polarity)
            lines.append(f"xrdc_{node} {node} mid_dc vss rppd w=0.5u l=20u")
    for name, (pairs, reason) in cap_groups().items():
        count, side = devices[name]
        if count == 0:
            continue
        value = count * (CAP_AREA * side * side + CAP_EDGE * 4 * side)
        lines += ["", f"* {reason}", f"* {count} x {side}u square, {value * 1e12:.3f} pF"]
        for plus, minus, prefix in pairs:
            for index in range(count):
                lines.append(f"x{prefix}{index} {plus} {minus} cap_cmim w={side}u l={side}u")
    lines += ["", ".ends if_hybrid", ""]
    path.write_text("\n".join(lines))


def print_table(values, caps_by_corner):
    print(f"{'corner':6} {'ports 2,3':>9} {'eps':>8} {'phase':>7} {'eps4':>8} {'phase4':>7} {'split':>6} "
          f"{'s11':>6} {'s22':>6} {'s33':>6} {'s44':>6} {'s41':>6} {'s32':>6} {'loss':>5}")
    for corner in CAP_SCALE:
        for z_mix in (Z0, ZMIX[corner]):
            fig = figures(values, corner, z_mix, caps=caps_by_corner[corner])
            s = fig["s"]
            db = [20 * math.log10(abs(s[i, j])) for i, j in ((0, 0), (1, 1), (2, 2), (3, 3), (3, 0), (2, 1))]
            print(f"{corner:6} {z_mix:9.1f} {fig['eps1']:+8.4f} {fig['phase1']:+7.2f} {fig['eps4']:+8.4f} "
                  f"{fig['phase4']:+7.2f} {fig['phase1'] - fig['phase4']:+6.2f} " + " ".join(f"{v:6.1f}" for v in db) +
                  f" {fig['loss_db']:5.2f}")
        for z4 in PORT4_RANGE:
            fig = figures(values, corner, Z0, caps=caps_by_corner[corner], z_ends=(Z0, z4))
            print(f"{corner:6} {'port 4 ' + str(int(z4)):>9} {fig['eps1']:+8.4f} {fig['phase1']:+7.2f}")
        hold = [abs(port_input_impedance(values, corner, port, freq, caps_by_corner[corner]))
                for port in (1, 2) for freq in HOLD_FREQS]
        print(f"{corner:6} port 2 at 4.0 and 4.6 GHz {hold[0]:.1f} {hold[1]:.1f} ohm, "
              f"port 3 {hold[2]:.1f} {hold[3]:.1f} ohm")
        (rx0, tx0), (rx1, tx1), trim = sidebands(values, corner, caps_by_corner[corner])
        print(f"{corner:6} on the mixers: RX {-20 * math.log10(abs(rx0)):.1f} dB, TX {-20 * math.log10(abs(tx0)):.1f} dBc "
              f"untrimmed; LO trim {trim:+.2f} deg leaves RX {-20 * math.log10(abs(rx1)):.1f} dB, "
              f"TX {-20 * math.log10(abs(tx1)):.1f} dBc")


def target_misses(values, caps_by_corner):
    terms = normalized_terms(values, caps_by_corner)
    return int(np.sum(np.abs(terms) > 1.0)), float(np.max(np.abs(terms)))


def main():
    parser = argparse.ArgumentParser(description="Fit the IF hybrid to the 300 MHz targets and write its netlist.")
    parser.add_argument("--shunt", help="capacitance that the port's own block already puts across port 1 or 4, "
                        "taken out of the hybrid's shunt there, e.g. p1=0.3e-12,p4=0.05e-12")
    parser.add_argument("--starts", type=int, default=8)
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--iterations", type=int, default=150)
    parser.add_argument("--write", action="store_true", help="write cells/if_hybrid.sp")
    arguments = parser.parse_args()

    print("fit_hybrid: mixer port " + ", ".join(f"{c} {z:.1f} ohm" for c, z in ZMIX.items()), flush=True)

    # Fit from several starts
    values = fit(arguments.starts, arguments.seed, arguments.iterations)
    coupling_slice = slice(SECTIONS, 2 * SECTIONS)
    values[coupling_slice] = np.where(values[coupling_slice] < MIN_COUPLING, 0.0, values[coupling_slice])
    print("fit_hybrid: fitted " + " ".join(f"{n}={v:.4g}" for n, v in zip(NAMES, values)))

    # Take out what the port blocks already hang on ports 1 and 4
    drawn = dict(zip(NAMES, values))
    for item in (arguments.shunt.split(",") if arguments.shunt else []):
        port, value = item.split("=")
        name = {"p1": "c1", "p4": "c4"}.get(port)
        if name is None:
            sys.exit(f"fit_hybrid: no shunt for port {port}")
        drawn[name] -= float(value)
        print(f"fit_hybrid: {name} drawn {drawn[name] * 1e12:.3f} pF, {float(value) * 1e12:.3f} pF at the port's block")
        if drawn[name] < MIN_CAP:
            sys.exit(f"fit_hybrid: the block's shunt at {port} exceeds the fitted {name}")

    # Quantize to kit devices
    devices = {name: capacitor_devices(drawn[name]) for name in CAPS}
    groups = cap_groups()
    total_area = sum(len(groups[n][0]) * count * side * side for n, (count, side) in devices.items())
    for name, (count, side) in devices.items():
        print(f"fit_hybrid: {name}: {len(groups[name][0])} x {count} devices of {side} um square")
    print(f"fit_hybrid: cap_cmim area {total_area:.0f} um2 (limit {MAX_TOTAL_UM2:.0f})")
    if total_area > MAX_TOTAL_UM2:
        sys.exit("fit_hybrid: capacitor area over the limit")

    # Judge the drawn values, with the blocks' shunts put back
    caps_by_corner = {corner: drawn_caps(devices, CAP_SCALE[corner]) for corner in CAP_SCALE}
    for corner in CAP_SCALE:
        for name in ("c1", "c4"):
            caps_by_corner[corner][name] += values[NAMES.index(name)] - drawn[name]
    print_table(values, caps_by_corner)
    misses, worst = target_misses(values, caps_by_corner)
    print(f"fit_hybrid: worst target ratio {worst:.3f}")
    if misses:
        sys.exit(f"fit_hybrid: {misses} targets missed, netlist not written")

    if arguments.write:
        path = Path(__file__).resolve().parent.parent / "cells" / "if_hybrid.sp"
        command = " ".join(["tools/fit_hybrid.py"] + sys.argv[1:])
        write_netlist(path, values, devices, command)
        print(f"fit_hybrid: wrote {path}")


if __name__ == "__main__":
    main()
