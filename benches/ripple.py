import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import levels
from levels import kit

CASES = {
    "peg_fa18": kit.PROJECT / "tests/cases/peg_fa18.spice",
    "etal_fa_1": kit.PROJECT / "cells/etal_fa_1/etal_fa_1.spice",
    "etal_fam_1": kit.PROJECT / "cells/etal_fam_1/etal_fam_1.spice",
}

CORNER = "typ_1p20V_25C"
BITS = 8
EDGE = 100e-12
END_LOAD = 10e-15

# the slowest chain end (etal_fa_1, rising) is within 2 mV of vdd when the next edge starts
WINDOW = 10e-9
START = 1e-9
STEP = "5p"

EDGES = ("rise", "fall")


def ports_of(case):
    netlist = CASES[case]
    if not netlist.is_file():
        raise levels.SimulationError(f"missing {netlist.relative_to(kit.PROJECT)}")
    ports = levels.subckt_ports(netlist, case)
    if sorted(ports) != sorted(["A", "B", "CI", "CO", "S", "VDD", "VSS"]):
        raise levels.SimulationError(f"ports {ports} are not a full adder's")
    return ports


def instance(name, case, ports, **nets):
    return f"{name} {' '.join(nets.get(port, port) for port in ports)} {case}"


def step(vdd, ramp, rising_first=True):
    low, high = (0, vdd) if rising_first else (vdd, 0)
    second = START + WINDOW
    return (f"pwl(0 {low} {START:.6g} {low} {START + ramp:.6g} {high} "
            f"{second:.6g} {high} {second + ramp:.6g} {low})")


def header(case, purpose, corner):
    vdd = levels.CORNERS[corner][1]
    return [f"ripple {case} {purpose} {corner}", *levels.corner_lines(corner), f".include {CASES[case]}",
            f"vpower VDD 0 {vdd}", "vground VSS 0 0", f"va A 0 {vdd}", "vb B 0 0"]


def chain_deck(case, ports, corner=CORNER):
    vdd = levels.CORNERS[corner][1]
    lines = header(case, "chain", corner)

    # propagate in every bit
    lines.append(f"vci c0 0 {step(vdd, EDGE)}")
    for bit in range(BITS):
        lines.append(instance(f"x{bit}", case, ports, CI=f"c{bit}", CO=f"c{bit + 1}", S=f"s{bit}"))
    lines.append(f"cend c{BITS} 0 {END_LOAD}")

    # lone cell for the ci charge, outputs open
    lines.append(f"vprobe cq 0 {step(vdd, EDGE)}")
    lines.append(instance("xq", case, ports, CI="cq", CO="coq", S="sq"))

    for edge in EDGES:
        lines.append(f".meas tran chain_{edge} trig v(c0) val={vdd * 0.5:.6g} {edge}=1"
                     f" targ v(c{BITS}) val={vdd * 0.5:.6g} {edge}=1")
        for bit in range(BITS):
            first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
            lines.append(f".meas tran slew_{edge}_{bit} trig v(c{bit}) val={vdd * first:.6g} {edge}=1"
                         f" targ v(c{bit}) val={vdd * last:.6g} {edge}=1")
    begin = {"rise": START, "fall": START + WINDOW}
    for edge in EDGES:
        lines.append(f".meas tran charge_{edge} integ i(vprobe) from={begin[edge]:.6g} "
                     f"to={begin[edge] + WINDOW - 10e-12:.6g}")
    lines += [f".tran {STEP} {START + 2 * WINDOW:.6g}", ".end", ""]
    return "\n".join(lines)


def single_deck(case, ports, slews, loads, corner=CORNER):
    """One lone cell per bit and edge, driven by an ideal ramp of that bit's in-chain slew."""
    vdd = levels.CORNERS[corner][1]
    lines = header(case, "single", corner)
    for edge in EDGES:
        for bit in range(BITS):
            tag = f"{edge}_{bit}"
            ramp = slews[edge][bit] / (0.8 - 0.2)
            lines.append(f"vci_{tag} ci_{tag} 0 {step(vdd, ramp, rising_first=(edge == 'rise'))}")
            lines.append(instance(f"x_{tag}", case, ports, CI=f"ci_{tag}", CO=f"co_{tag}", S=f"s_{tag}"))
            lines.append(f"cload_{tag} co_{tag} 0 {loads[edge][bit]:.6g}")
            lines.append(f".meas tran single_{tag} trig v(ci_{tag}) val={vdd * 0.5:.6g} {edge}=1"
                         f" targ v(co_{tag}) val={vdd * 0.5:.6g} {edge}=1")
    lines += [f".tran {STEP} {START + WINDOW:.6g}", ".end", ""]
    return "\n".join(lines)


def vector(edge):
    return f"A=1 B=0 CI {edge}"


def measure(case, corner=CORNER):
    vdd = levels.CORNERS[corner][1]
    where = f"cell {case} corner {corner}"
    ports = ports_of(case)

    folder = kit.BUILD / "ripple" / f"{case}-{corner}-chain"
    levels.prepare(folder)
    log, returncode = levels.run_ngspice(folder, chain_deck(case, ports, corner), where)
    names = {f"chain_{edge}": vector(edge) for edge in EDGES}
    names.update({f"charge_{edge}": vector(edge) for edge in EDGES})
    names.update({f"slew_{edge}_{bit}": vector(edge) for edge in EDGES for bit in range(BITS)})
    values = levels.read_measurements(log, names, where, returncode=returncode)

    result = {}
    for edge in EDGES:
        # the source delivers charge on a rising edge, so its branch current is negative then
        charge = -values[f"charge_{edge}"] if edge == "rise" else values[f"charge_{edge}"]
        if charge <= 0:
            raise levels.SimulationError(f"{levels.place(where, vector(edge))}: ci charge {charge:.3g} C")
        capacitance = charge / vdd
        result[edge] = {
            "chain": values[f"chain_{edge}"],
            "slews": [values[f"slew_{edge}_{bit}"] for bit in range(BITS)],
            "capacitance": capacitance,
            "loads": [capacitance] * (BITS - 1) + [END_LOAD],
        }

    folder = kit.BUILD / "ripple" / f"{case}-{corner}-single"
    levels.prepare(folder)
    deck = single_deck(case, ports, {edge: result[edge]["slews"] for edge in EDGES},
                       {edge: result[edge]["loads"] for edge in EDGES}, corner)
    log, returncode = levels.run_ngspice(folder, deck, where)
    names = {f"single_{edge}_{bit}": vector(edge) for edge in EDGES for bit in range(BITS)}
    values = levels.read_measurements(log, names, where, returncode=returncode)
    for edge in EDGES:
        singles = [values[f"single_{edge}_{bit}"] for bit in range(BITS)]
        result[edge]["singles"] = singles
        result[edge]["ratio"] = result[edge]["chain"] / sum(singles)
    return result


def show(results, corner=CORNER):
    print(f"ripple, {BITS} bits, {corner}, {datetime.now(timezone.utc):%Y-%m-%d}")
    print(f"{'cell':10} {'edge':5} {'ci cap/fF':>9} {'chain/ps':>9} {'sum of cells/ps':>15} {'ratio':>6} "
          f"{'8 x one cell':>13}")
    for case, result in results.items():
        for edge in EDGES:
            row = result[edge]

            # one cell taken for all eight, at each in-chain slew that sees a ci load
            loaded = row["singles"][:-1]
            low, high = (row["chain"] / (BITS * delay) for delay in (max(loaded), min(loaded)))
            print(f"{case:10} {edge:5} {row['capacitance'] * 1e15:9.2f} {row['chain'] * 1e12:9.1f} "
                  f"{sum(row['singles']) * 1e12:15.1f} {row['ratio']:6.2f} {low:6.2f}-{high:<6.2f}")
    print()
    print("per bit: ci slew 20-80 % in the chain / lone-cell ci to co delay at that slew, ps")
    for case, result in results.items():
        for edge in EDGES:
            row = result[edge]
            cells = " ".join(f"{slew * 1e12:6.1f}/{single * 1e12:5.1f}"
                             for slew, single in zip(row["slews"], row["singles"]))
            print(f"{case:10} {edge:5} {cells}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="carry ripple delay against the sum of single-cell arcs")
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--corner", choices=sorted(levels.CORNERS), default=CORNER)
    options = parser.parse_args(argv)
    cases = options.case or list(CASES)

    def attempt(case):
        where = f"cell {case} corner {options.corner}"
        try:
            return measure(case, options.corner), None
        except (levels.SimulationError, kit.KitError) as error:
            message = str(error)
            if not message.startswith(where):
                message = f"{levels.place(where, None)}: {message}"
            return None, message

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        outcomes = dict(zip(cases, pool.map(attempt, cases)))

    errors = [error for _, error in outcomes.values() if error]
    show({case: result for case, (result, _) in outcomes.items() if result}, options.corner)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
