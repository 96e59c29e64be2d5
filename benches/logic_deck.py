"""The loop logic in an ngspice deck: d_cosim instance, bridges and presets file."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ELEMENTS = 40
BRIDGE_RISE = "15p"
LOGIC_DELAY = "15p"


def logic_lines():
    """The logic in d_cosim, with bridges on both sides. Node lists are most significant bit first."""
    sel = [f"sel{index}" for index in range(ELEMENTS)]
    turn = [f"turn{index}" for index in range(ELEMENTS)]
    inputs = ["ref_clk", "rst_n", "up", "dn", "early", "late", "strobe"]
    # Port order of the Verilated wrapper: ctl, sel_lo, turn_lo, hi
    outputs = (["lock", "loss_of_lock", "gate", "restart", "nsel1", "nsel0", "ratio1", "ratio0", "gear1", "gear0"]
               + sel[31::-1] + turn[31::-1] + sel[39:31:-1] + turn[39:31:-1]
               + ["coarse3", "coarse2", "coarse1", "coarse0"] + [f"fine{index}" for index in range(8, -1, -1)]
               + ["req", "cal", "sample"])
    digital_in = [name + "_d" for name in inputs]
    digital_out = [name + "_d" for name in outputs]
    return [".model logic_adc adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1p fall_delay=1p",
            f".model logic_dac dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_RISE} t_fall={BRIDGE_RISE}",
            f".model logic_model d_cosim simulation=\"{ROOT}/build/logic/cosim_logic.so\" delay={LOGIC_DELAY}",
            ".model spare_low d_pulldown",
            f"a_logic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_adc",
            "a_spare spare_d spare_low",
            f"a_logic [{' '.join(digital_in)} spare_d] [{' '.join(digital_out)}] logic_model",
            f"a_logic_out [{' '.join(digital_out)}] [{' '.join(outputs)}] logic_dac"]


def write_presets(folder, presets, n, ratio_code):
    values = (presets["coarse"], presets["fine"], presets["tap"], presets["m"], presets["gear"], n, ratio_code)
    (folder / "corvale_presets.txt").write_text(" ".join(map(str, values)) + "\n")
