"""Driver side bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buckle import codes, kit, progress  # noqa: E402

UI = 400e-12
BITS = (0, 1, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0)
FIRST_EDGE = 0.4e-9
DATA_EDGE = 20e-12
SUPPLY_L = 0.5e-9
SUPPLY_R = 0.1
EDGE_CHARGE = 0.5e-12
EDGE_TIME = 30e-12


def data_pwl(bits, vdd, start=FIRST_EDGE, edge=DATA_EDGE):
    """PWL points of an NRZ bit stream with linear edges."""
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = start + index * UI
            points += [(moment, vdd * bits[index - 1]), (moment + edge, vdd * bits[index])]
    return " ".join(f"{moment:.4e} {level:.4g}" for moment, level in points)


def resonance_q(frequency, magnitude):
    """Centre frequency over the -3 dB bandwidth of an impedance peak."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise ValueError("frequency and magnitude must be equal 1-D arrays of three points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("frequency must rise and magnitude must be finite")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise ValueError("the peak lies at the edge of the sweep")
    above = magnitude >= magnitude[peak] / np.sqrt(2)
    low = peak
    while low > 0 and above[low - 1]:
        low -= 1
    high = peak
    while high < len(frequency) - 1 and above[high + 1]:
        high += 1
    if low == 0 or high == len(frequency) - 1:
        raise ValueError("the -3 dB points lie outside the sweep")
    return frequency[peak] / (frequency[high] - frequency[low])


def read_columns(path, names):
    """Columns written by wrdata: x and one value column a vector, in the order given."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names) or len(table) < 3:
        raise ValueError(f"{path} holds {table.shape[1]} columns, not {2 * len(names)}")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def run(deck_path, text, stop=None):
    """Write and run one deck, with progress when it has a transient of the given stop time.

    Returns its output and the CPU seconds of ngspice.
    """
    deck_path.write_text(text)
    before = kit.children_cpu()
    if stop is None:
        output = kit.run(deck_path, deck_path.with_suffix(".log"))
    else:
        output = progress.run(deck_path, stop, deck_path.with_suffix(".log"), label=f"driver {deck_path.stem}")
    return output, kit.children_cpu() - before


def deck(title, body, control):
    """A deck with a title line, its netlist and one control block."""
    return "\n".join([title, body, ".control", control, ".endc", ".end", ""])


def pad_capacitance(header, vdd, folder):
    """Die-pad capacitance of one side with its pad at 1.25 GHz, every group disabled."""
    body = "\n".join([
        codes.side_netlist(header), codes.supplies(vdd),
        f"Vpad pad 0 dc {vdd / 2} ac 1", "Vmain main 0 0", "Vpost post 0 0", "Vpre pre 0 0",
        codes.enable_sources(vdd, [1] * codes.GROUPS, [0] * codes.GROUPS), codes.side_instance(),
    ])
    control = "ac lin 1 1.25e9 1.25e9\nlet cpad = -imag(i(vpad)) / (2 * pi * 1.25e9)\nprint cpad"
    output, cpu = run(folder / "cpad.sp", deck("pad capacitance", body, control))
    return codes.printed(output, "cpad"), cpu


def input_capacitance(header, vdd, folder):
    """Charge per volt drawn by each bank's data input, all groups enabled, worse of rise and fall."""
    ramps = {"main": 0.2e-9, "post": 2.2e-9, "pre": 4.2e-9}
    lines = [codes.side_netlist(header), codes.supplies(vdd), f"Vmid mid 0 {vdd / 2}", "Rload pad mid 50",
             codes.enable_sources(vdd, [0] * codes.GROUPS, [1] * codes.GROUPS), codes.side_instance()]
    for name, start in ramps.items():
        lines.append(f"V{name} {name} 0 pwl(0 0 {start:.3e} 0 {start + 50e-12:.3e} {vdd} "
                     f"{start + 1e-9:.3e} {vdd} {start + 1.05e-9:.3e} 0)")
    control = ["tran 1p 6.2n"]
    for name, start in ramps.items():
        control += [f"meas tran q{name}rise integ i(v{name}) from={start - 50e-12:.3e} to={start + 0.9e-9:.3e}",
                    f"meas tran q{name}fall integ i(v{name}) from={start + 0.95e-9:.3e} to={start + 1.9e-9:.3e}"]
    output, cpu = run(folder / "inputs.sp", deck("bank input capacitance", "\n".join(lines), "\n".join(control)), 6.2e-9)
    capacitance = {}
    for name in ramps:
        rise, fall = codes.printed(output, f"q{name}rise"), codes.printed(output, f"q{name}fall")
        if rise >= 0 or fall <= 0:
            raise RuntimeError(f"input charge of {name} has the wrong sign: {rise}, {fall}")
        capacitance[name] = max(-rise, fall) / vdd
    return capacitance, cpu


def transient(header, vdd, folder, n_pu, n_pd):
    """One side into 50 ohm to vdd/2 at 2.5 Gb/s behind a kit buffer; pad and sigb edges."""
    enpub, enpd = codes.enables(n_pu, n_pd, 0, 0)
    body = "\n".join([
        codes.side_netlist(header), f".include {kit.STDCELL}", codes.supplies(vdd),
        f"Vmid mid 0 {vdd / 2}", "Rload pad mid 50",
        f"Vdata data 0 pwl({data_pwl(BITS, vdd)})", "Xbuffer main data vdd vss sg13g2_buf_16",
        "Vpost post 0 0", "Vpre pre 0 0", codes.enable_sources(vdd, enpub, enpd), codes.side_instance(),
    ])
    rise_at = FIRST_EDGE + 9 * UI
    fall_at = FIRST_EDGE + 13 * UI
    control = [
        f"tran 1p {FIRST_EDGE + len(BITS) * UI:.4e}",
        f"meas tran vlow avg v(pad) from={FIRST_EDGE + 8 * UI + 250e-12:.4e} to={rise_at:.4e}",
        f"meas tran vhigh avg v(pad) from={FIRST_EDGE + 12 * UI + 250e-12:.4e} to={fall_at:.4e}",
        "let low10 = vlow + 0.1 * (vhigh - vlow)",
        "let high90 = vlow + 0.9 * (vhigh - vlow)",
        "let middle = (vlow + vhigh) / 2",
        f"meas tran padrise trig v(pad) val=$&low10 rise=1 td={rise_at:.4e} targ v(pad) val=$&high90 rise=1 td={rise_at:.4e}",
        f"meas tran padfall trig v(pad) val=$&high90 fall=1 td={fall_at:.4e} targ v(pad) val=$&low10 fall=1 td={fall_at:.4e}",
        f"meas tran paddelay trig v(data) val={vdd / 2} rise=1 td={rise_at - 10e-12:.4e} targ v(pad) val=$&middle rise=1 td={rise_at:.4e}",
        f"meas tran sigbfall trig v(xside.sigb6) val={0.9 * vdd} fall=1 td={rise_at:.4e} targ v(xside.sigb6) val={0.1 * vdd} fall=1 td={rise_at:.4e}",
        f"meas tran sigbrise trig v(xside.sigb6) val={0.1 * vdd} rise=1 td={fall_at:.4e} targ v(xside.sigb6) val={0.9 * vdd} rise=1 td={fall_at:.4e}",
        f"meas tran maindelay trig v(main) val={vdd / 2} rise=1 td={rise_at - 10e-12:.4e} targ v(xside.sigb6) val={vdd / 2} fall=1 td={rise_at:.4e}",
        f"meas tran coresupply avg i(vcore) from={FIRST_EDGE:.4e} to={fall_at + 3 * UI:.4e}",
        f"meas tran driversupply avg i(vdriver) from={FIRST_EDGE:.4e} to={fall_at + 3 * UI:.4e}",
        f"wrdata {folder / 'transient.txt'} v(pad) v(main) v(xside.sigb6)",
    ]
    output, cpu = run(folder / "transient.sp", deck("driver side transient", body, "\n".join(control)),
                        FIRST_EDGE + len(BITS) * UI)
    names = ("vlow", "vhigh", "padrise", "padfall", "paddelay", "sigbrise", "sigbfall", "maindelay",
             "coresupply", "driversupply")
    figures = {name: codes.printed(output, name) for name in names}
    if not figures["vlow"] < vdd / 2 < figures["vhigh"]:
        raise RuntimeError(f"pad levels {figures['vlow']:.3f} and {figures['vhigh']:.3f} V do not straddle vdd/2")
    return figures, cpu


def decoupling(header, vdd, folder):
    """Decap value, Q of the 0.5 nH supply with it, and the dip on a 0.5 pC edge."""
    peak_at = EDGE_TIME / 2
    body = "\n".join([
        header.rstrip(), f".include {Path(kit.ROOT, 'cells', 'decap.spice')}",
        f"Vsupply far 0 {vdd}", f"Lsupply far mid {SUPPLY_L}", f"Rsupply mid local {SUPPLY_R}",
        "Xdecap local 0 decap",
        f"Iedge local 0 dc 0 ac 1 pwl(0 0 0.2n 0 {0.2e-9 + peak_at:.4e} {2 * EDGE_CHARGE / EDGE_TIME:.4e} "
        f"{0.2e-9 + EDGE_TIME:.4e} 0)",
        f"Vprobe probe 0 dc {vdd} ac 1", "Xalone probe 0 decap",
    ])
    control = "\n".join([
        "op",
        "ac dec 400 10e6 30e9",
        "let cdecap = -imag(i(vprobe)) / (2 * pi * frequency)",
        "meas ac decap find cdecap at=10e6",
        f"wrdata {folder / 'supply.txt'} mag(v(local))",
        "tran 0.5p 3n",
        "meas tran floor min v(local) from=0.2n to=3n",
    ])
    output, cpu = run(folder / "decap.sp", deck("supply decoupling", body, control), 3e-9)
    frequency, columns = read_columns(folder / "supply.txt", ["z"])
    return {"decap": codes.printed(output, "decap"), "q": resonance_q(frequency, columns["z"]),
            "peak_ohm": float(columns["z"].max()), "droop": vdd - codes.printed(output, "floor")}, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.all_corners()))
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.dir or f"build/driver/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = kit.header(args.corner)
    vdd = codes.header_vdd(header)
    total_cpu = 0.0

    # find the codes
    print(f"driver at {args.corner}: finding codes", flush=True)
    before = kit.children_cpu()
    counts = codes.find_counts(header, folder / "codes")
    cpu = kit.children_cpu() - before
    total_cpu += cpu
    print(f"driver at {args.corner}: codes took {cpu:.1f} CPU s")
    print(f"n_pu = {counts['n_pu']}\nn_pd = {counts['n_pd']}")
    print(f"zpu_ohm = {counts['zpu']:.2f}\nzpd_ohm = {counts['zpd']:.2f}")
    print(f"unit_pu_ohm = {counts['unit_pu_ohm']:.1f}\nunit_pd_ohm = {counts['unit_pd_ohm']:.1f}", flush=True)

    # work out de-emphasis from the bank counts
    reach, step = codes.worst_reach([counts["n_pu"], counts["n_pd"]])
    print(f"deemph_range_db = {reach:.2f}\ndeemph_step_db = {step:.2f}", flush=True)

    # measure the pad capacitance
    print(f"driver at {args.corner}: pad capacitance", flush=True)
    cpad, cpu = pad_capacitance(header, vdd, folder)
    total_cpu += cpu
    print(f"driver at {args.corner}: pad capacitance took {cpu:.1f} CPU s")
    print(f"cpad_ff = {cpad * 1e15:.1f}", flush=True)

    # measure the bank inputs
    print(f"driver at {args.corner}: bank inputs", flush=True)
    capacitance, cpu = input_capacitance(header, vdd, folder)
    total_cpu += cpu
    print(f"driver at {args.corner}: bank inputs took {cpu:.1f} CPU s")
    for name, value in capacitance.items():
        print(f"cin_{name}_ff = {value * 1e15:.1f}", flush=True)

    # drive 50 ohm at 2.5 Gb/s
    print(f"driver at {args.corner}: transient", flush=True)
    figures, cpu = transient(header, vdd, folder, counts["n_pu"], counts["n_pd"])
    total_cpu += cpu
    print(f"driver at {args.corner}: transient took {cpu:.1f} CPU s")
    print(f"pad_low_v = {figures['vlow']:.4f}\npad_high_v = {figures['vhigh']:.4f}")
    print(f"rise_ps = {figures['padrise'] * 1e12:.1f}\nfall_ps = {figures['padfall'] * 1e12:.1f}")
    print(f"pad_delay_ps = {figures['paddelay'] * 1e12:.1f}")
    print(f"sigb_rise_ps = {figures['sigbrise'] * 1e12:.1f}\nsigb_fall_ps = {figures['sigbfall'] * 1e12:.1f}")
    print(f"predrv_delay_ps = {figures['maindelay'] * 1e12:.1f}")
    print(f"core_ma = {-figures['coresupply'] * 1e3:.3f}\ndriver_ma = {-figures['driversupply'] * 1e3:.3f}", flush=True)

    # check the decoupling
    print(f"driver at {args.corner}: decoupling", flush=True)
    supply, cpu = decoupling(header, vdd, folder)
    total_cpu += cpu
    print(f"driver at {args.corner}: decoupling took {cpu:.1f} CPU s")
    print(f"decap_pf = {supply['decap'] * 1e12:.1f}\nsupply_q = {supply['q']:.2f}")
    print(f"supply_peak_ohm = {supply['peak_ohm']:.2f}\nedge_droop_mv = {supply['droop'] * 1e3:.1f}")
    print(f"cpu_s = {total_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
