"""The loop logic in an ngspice deck: d_cosim instance, bridges, boot clock and presets file."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ELEMENTS = 40
BRIDGE_RISE = "15p"
LOGIC_DELAY = "15p"

# The wrapper writes the presets through the register port on ten boot pulses,
# 25 ps wide every 50 ps, which must start after rst_n rises and end before the
# first reference edge. From 1.045 ns, DELAY is taken at 1.145 ns (the tap
# reaches the line one strobe round trip after 1.245 ns), COARSE and FINE reach
# the DCO by 1.31 ns, CTRL.enable is taken at 1.295 ns and CTRL.start at 1.495 ns.
BOOT_START = 1.045e-9
BOOT_PERIOD = 50e-12


def boot_source(start=BOOT_START):
    return f"vboot boot 0 pulse(0 {{vdd}} {start:.4e} 5p 5p 20p {BOOT_PERIOD:.4e} 10)"


def logic_lines(boot_start=BOOT_START):
    """The logic in d_cosim, with bridges on both sides. Node lists are most significant bit first.

    The logic's divider reset and DCO enable come out on div_rst_logic and dco_en, so a deck
    that drives div_rst and en from sources keeps them until it takes the logic's own.
    """
    sel = [f"sel{index}" for index in range(ELEMENTS)]
    turn = [f"turn{index}" for index in range(ELEMENTS)]
    inputs = ["ref_clk", "rst_n", "up", "dn", "early", "late", "strobe", "fb_i", "boot"]
    # Port order of the Verilated wrapper: ctl, sel_lo, turn_lo, hi
    outputs = (["lock", "loss_of_lock", "gate", "restart", "nsel1", "nsel0", "ratio1", "ratio0",
                "gear2", "gear1", "gear0", "dco_en", "div_rst_logic", "cal_fail"]
               + sel[31::-1] + turn[31::-1] + sel[39:31:-1] + turn[39:31:-1]
               + ["coarse3", "coarse2", "coarse1", "coarse0"] + [f"fine{index}" for index in range(8, -1, -1)]
               + ["req", "cal", "sample"])
    digital_in = [name + "_d" for name in inputs]
    digital_out = [name + "_d" for name in outputs]
    return [".model logic_adc adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1p fall_delay=1p",
            f".model logic_dac dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_RISE} t_fall={BRIDGE_RISE}",
            f".model logic_model d_cosim simulation=\"{ROOT}/build/logic/cosim_logic.so\" delay={LOGIC_DELAY}",
            boot_source(boot_start),
            f"a_logic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_adc",
            f"a_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model",
            f"a_logic_out [{' '.join(digital_out)}] [{' '.join(outputs)}] logic_dac"]


def write_presets(folder, presets, n, ratio_code, writes=()):
    """Presets file, and the register writes after the start as (reference edge, address, data).

    A writes file left by an earlier run in the folder is removed, since the wrapper would take it.
    """
    values = (presets["coarse"], presets["fine"], presets["tap"], presets["m"], presets["gear"], n, ratio_code,
              presets["fraction"])
    (folder / "corvale_presets.txt").write_text(" ".join(map(str, values)) + "\n")
    script = folder / "corvale_writes.txt"
    script.unlink(missing_ok=True)
    if writes:
        script.write_text("".join(f"{edge} {address} {data}\n" for edge, address, data in writes))
