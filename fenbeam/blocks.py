"""Block simulations that give the phase model its parameters at one corner."""

import json
from pathlib import Path

import numpy as np

from fenbeam.bench import BenchError, echoed, preamble, run

# Codes at which the DAC and the units are simulated, denser where 1/L bends
CODES = [0, 4, 8, 12, 16, 24, 32, 40, 48, 64, 80, 96, 112, 128, 144, 160, 176, 192, 208, 224, 240, 255]
FREQUENCIES = np.linspace(2.2e9, 2.6e9, 9)


def frequency_sweep():
    return f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}"


def complex_echo(name, expression):
    """Deck lines that echo the real and imaginary parts of a vector at every sweep point."""
    lines = [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    for point in range(len(FREQUENCIES)):
        lines += [f"let x = {name}_re[{point}]", f"echo \"{name}_re_{point} = $&x\"",
                  f"let x = {name}_im[{point}]", f"echo \"{name}_im_{point} = $&x\""]
    return lines


def read_complex(values, name):
    try:
        return np.array([values[f"{name}_re_{p}"] + 1j * values[f"{name}_im_{p}"] for p in range(len(FREQUENCIES))])
    except KeyError as error:
        raise BenchError(f"block simulation printed no {error.args[0]}") from error


def code_lines(code, vdd, prefix="vc"):
    return [f"alter {prefix}{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(8)]


def tuning_deck(env, vdd):
    """DAC into the core's mirror; per code the tuning current and the Z-parameters of a bridging
    unit (ports p1 q1) and of the shunt pair (p3 p4 against q3 q4), each driven by AC currents."""
    deck = preamble(env, "* model blocks: DAC and inductor units")
    deck += [f"vdd vdd 0 {vdd}"] + [f"vc{bit} c{bit} 0 0" for bit in range(8)]
    # Drive a and b of each unit in its own copy, so one AC run gives a whole Z column
    for copy, (drive_a, drive_b) in enumerate([(1, 0), (0, 1)]):
        deck += [f"xdac{copy} c7 c6 c5 c4 c3 c2 c1 c0 it{copy}d vdd 0 nd{copy} dac",
                 f"vit{copy} it{copy}d it{copy} dc 0",
                 f"xbias{copy} vdd 0 nb{copy}a nb{copy}b nd{copy} nb{copy}c nb{copy}d ns{copy} bias",
                 f"xsp{copy} ns{copy} ns{copy} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
                 f"xcore{copy} it{copy} a{copy} b{copy} e{copy} f{copy} m{copy} n{copy} m{copy} n{copy} vdd 0 inductor_core",
                 f"ia{copy} 0 a{copy} dc 0 ac {drive_a}", f"ib{copy} 0 b{copy} dc 0 ac {drive_b}",
                 f"im{copy} 0 m{copy} dc 0 ac {drive_a}", f"in{copy} 0 n{copy} dc 0 ac {drive_b}",
                 f"ce{copy} e{copy} 0 100p", f"cf{copy} f{copy} 0 100p"]
    deck += [".control"]
    for code in range(256):
        deck += code_lines(code, vdd)
        deck += ["op", f"let itune = -i(vit0)", f"echo \"itune_{code} = $&itune\""]
        if code not in CODES:
            continue
        deck += [frequency_sweep()]
        deck += complex_echo(f"za_{code}_11", "v(a0)") + complex_echo(f"za_{code}_21", "v(b0)")
        deck += complex_echo(f"za_{code}_12", "v(a1)") + complex_echo(f"za_{code}_22", "v(b1)")
        deck += complex_echo(f"zm_{code}_11", "v(m0)") + complex_echo(f"zm_{code}_21", "v(n0)")
        deck += complex_echo(f"zm_{code}_12", "v(m1)") + complex_echo(f"zm_{code}_22", "v(n1)")
        deck += ["destroy all"]
    return deck + [".endc"]


def ports_deck(env, vdd):
    """Two-ports around the network: the balun's Norton current and output admittance in both
    states, the buffer's input admittance and gain, the detector's taps and the series capacitor."""
    deck = preamble(env, "* model blocks: balun, buffer, detector taps, series capacitor")
    deck += [f"vdd vdd 0 {vdd}"]

    # Balun, one copy per state and driven port; rf_in from 50 ohm
    for state in (0, 1):
        for drive in ("s", "p", "n"):
            tag = f"{state}{drive}"
            deck += [f"xbias{tag} vdd 0 nbal{tag} nbu{tag} nda{tag} nlo{tag} nrf{tag} nsp{tag} bias",
                     f"xdd{tag} nda{tag} nda{tag} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
                     f"xsp{tag} nsp{tag} nsp{tag} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
                     f"vsrc{tag} src{tag} 0 dc 0 ac {1 if drive == 's' else 0}", f"rsrc{tag} src{tag} rin{tag} 50",
                     f"cin{tag} rin{tag} rfi{tag} 100p",
                     f"xbal{tag} rfi{tag} inv{tag} op{tag} on{tag} vdd 0 nbal{tag} balun",
                     f"vinv{tag} inv{tag} 0 {vdd * state}",
                     f"vop{tag} op{tag} 0 dc 0 ac {1 if drive == 'p' else 0}",
                     f"von{tag} on{tag} 0 dc 0 ac {1 if drive == 'n' else 0}"]

    # Buffer, detector and a lone series capacitor, each driven at one port
    for drive in ("p", "n"):
        deck += [f"xbb{drive} vdd 0 bb{drive}a bb{drive}b bb{drive}c bb{drive}d bb{drive}e bb{drive}f bias",
                 f"xbd{drive} bb{drive}c bb{drive}c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
                 f"xbs{drive} bb{drive}f bb{drive}f 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
                 f"xbuf{drive} fp{drive} fn{drive} fo{drive} vdd 0 bb{drive}b buffer",
                 f"vfp{drive} fp{drive} 0 dc 0 ac {1 if drive == 'p' else 0}",
                 f"vfn{drive} fn{drive} 0 dc 0 ac {1 if drive == 'n' else 0}",
                 f"cfo{drive} fo{drive} lo{drive} 100p", f"rfo{drive} lo{drive} 0 50",
                 f"xdet{drive} rp{drive} rn{drive} sp{drive} sn{drive} 0 dco{drive} 0 vdd 0 bb{drive}d bb{drive}e detector",
                 f"vrp{drive} rp{drive} 0 dc 0 ac {1 if drive == 'p' else 0}",
                 f"vrn{drive} rn{drive} 0 dc 0 ac {1 if drive == 'n' else 0}",
                 f"vsp{drive} sp{drive} 0 dc 0 ac {1 if drive == 'p' else 0}",
                 f"vsn{drive} sn{drive} 0 dc 0 ac {1 if drive == 'n' else 0}"]
    deck += ["xcapt ct cb 0 allpass_cap", "vct ct 0 dc 0 ac 1", "vcb cb 0 dc 0 ac 0",
             "xcapb bt bb 0 allpass_cap", "vbt bt 0 dc 0 ac 0", "vbb bb 0 dc 0 ac 1", ".control", "op",
             frequency_sweep()]
    for state in (0, 1):
        deck += complex_echo(f"bal{state}_ip", f"-i(vop{state}s)") + complex_echo(f"bal{state}_in", f"-i(von{state}s)")
        for drive in ("p", "n"):
            tag = f"{state}{drive}"
            deck += complex_echo(f"bal{state}_y{drive}p", f"-i(vop{tag})")
            deck += complex_echo(f"bal{state}_y{drive}n", f"-i(von{tag})")
    for drive in ("p", "n"):
        deck += complex_echo(f"buf_y{drive}p", f"-i(vfp{drive})") + complex_echo(f"buf_y{drive}n", f"-i(vfn{drive})")
        deck += complex_echo(f"buf_h{drive}", f"v(lo{drive})")
        deck += complex_echo(f"ref_y{drive}p", f"-i(vrp{drive})") + complex_echo(f"ref_y{drive}n", f"-i(vrn{drive})")
        deck += complex_echo(f"sig_y{drive}p", f"-i(vsp{drive})") + complex_echo(f"sig_y{drive}n", f"-i(vsn{drive})")
    deck += complex_echo("cap_top", "-i(vct)") + complex_echo("cap_across", "i(vcb)")
    deck += complex_echo("cap_bottom", "-i(vbb)")
    return deck + [".endc"]


def matrix(values, name, rows="pn"):
    """2x2 complex matrix at every sweep point from echoed entries name_y{column}{row}."""
    return np.array([[read_complex(values, f"{name}_y{column}{row}") for column in rows] for row in rows])


def characterise(env, folder, vdd):
    """Run the block simulations in folder and return the raw results as plain lists."""
    values = echoed(run(tuning_deck(env, vdd), folder, "model_tuning"))
    missing = [code for code in range(256) if f"itune_{code}" not in values]
    if missing:
        raise BenchError(f"no tuning current at codes {missing[:4]}")
    raw = {"frequencies": FREQUENCIES.tolist(), "codes": CODES, "itune": [values[f"itune_{code}"] for code in range(256)],
           "unit_z": [], "shunt_z": []}
    for code in CODES:
        for key, name in (("unit_z", "za"), ("shunt_z", "zm")):
            z = [[read_complex(values, f"{name}_{code}_{r}{c}") for c in (1, 2)] for r in (1, 2)]
            raw[key].append([[[[v.real, v.imag] for v in entry] for entry in row] for row in z])
    ports = echoed(run(ports_deck(env, vdd), folder, "model_ports"))
    for state in (0, 1):
        raw[f"balun{state}_current"] = [[[v.real, v.imag] for v in read_complex(ports, f"bal{state}_i{side}")]
                                        for side in "pn"]
        raw[f"balun{state}_y"] = pack(matrix(ports, f"bal{state}"))
    raw["buffer_y"] = pack(matrix(ports, "buf"))
    raw["buffer_gain"] = [[[v.real, v.imag] for v in read_complex(ports, f"buf_h{side}")] for side in "pn"]
    raw["ref_y"] = pack(matrix(ports, "ref"))
    raw["sig_y"] = pack(matrix(ports, "sig"))
    for name in ("cap_top", "cap_across", "cap_bottom"):
        raw[name] = [[v.real, v.imag] for v in read_complex(ports, name)]
    return raw


def pack(array):
    return np.stack([array.real, array.imag], axis=-1).tolist()


def save(raw, path):
    Path(path).write_text(json.dumps(raw))
