#!/usr/bin/env python3
"""Oscillation-to-filter ratio of one mismatch sample with the MOS mismatch kept on one block at a
time, for tracing which block moves a sample's ratio. A design run outside CI (`make mismatch-split`).

The kit draws every device's mismatch in netlist order and skips the draw of a device whose mm_ok is
0, so switching a block off that way would hand its draws to the next devices. Every device is
therefore drawn as in the sample, and the MOS devices outside the block are put back to nominal by
altering their threshold shift and mobility factor (delvto 0, factuo 1). Their width and length
draws, a few nanometres, and the passives' mismatch stay in every run; the run with no MOS block
mismatched shows the passives' share.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_curves  # noqa: E402
import measure  # noqa: E402

CODES = (0, 32, 63)
WITHIN = os.environ.get("SPLIT_WITHIN", "")
KEEP = [name for name in os.environ.get("SPLIT_KEEP", "").split(",") if name]
# the model bench's staircase with code 32 added: a jump of 31 codes lets the oscillation die
STAIRCASE = tuple(sorted(model.MODEL_CODES + (32,)))
SEED = int(os.environ.get("SPLIT_SEED", "7"))

# block of each device path below xdut; the extracted core's devices go by the nets they touch
CORE_PREFIXES = (("xneg_", "neg_gm"), ("xarr_", "dac_array"), ("xlp_", "inductor_p"), ("xln_", "inductor_n"))
TOP_BLOCKS = {"xconv": "dac_conv", "xreg": "amp_reg", "xbias": "bias_ref", "xlim": "limiter",
              "xlimd": "limiter_input", "xsfp": "sf_out", "xsfn": "sf_out"}


def mismatch_header(header):
    """The corner's header with the kit's mismatch libraries and this sample's seed."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib \S+cornerMOS[lh]v\.lib mos_\w+)$", r"\1_mismatch", text, flags=re.M)
    text = re.sub(r"^(\.lib \S+cornerRES\.lib res_\w+)$", r"\1_mismatch", text, flags=re.M)
    text = re.sub(r"^(\.lib \S+cornerCAP\.lib cap_\w+)$", r"\1_mismatch", text, flags=re.M)
    text = re.sub(r"^(\.lib \S+cornerHBT\.lib hbt_\w+)$", r"\1_mismatch", text, flags=re.M)
    text, count = re.subn(r"seed=\d+", f"seed={SEED}", text)
    if count != 1:
        raise RuntimeError("the header has no seed option to set")
    return text


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in a netlist, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            found[name].append(words)
    return found


def mos_devices(cells, top):
    """(device name for alter, block) of every MOS device below the top instance xdut."""
    devices = []

    def walk(subcircuit, path, block):
        for words in cells.get(subcircuit, []):
            instance = words[0].lower()
            model_name = next((word.lower() for word in words[1:] if "=" not in word and
                               word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos") or word.lower() in cells), None)
            if model_name in ("sg13_lv_nmos", "sg13_lv_pmos"):
                nets = [word.lower() for word in words[1:5]]
                owner = block or "input_switches"
                if subcircuit == "core":
                    owner = next((name for prefix, name in CORE_PREFIXES if any(n.startswith(prefix) for n in nets)),
                                 "inductor_p" if "tp" in nets else "inductor_n" if "tn" in nets else "core_dummy")
                device = "n." + ".".join(path + [instance]) + ".n" + model_name
                devices.append((device, owner))
            elif model_name:
                inner = block
                if subcircuit == top and model_name != "core":
                    inner = TOP_BLOCKS.get(instance, "kit_buffers" if model_name.startswith("sg13g2_") else instance)
                walk(model_name, path + [instance], inner)

    walk(top, ["xdut"], None)
    return devices


def keeps_mismatch(block, kept):
    """Whether a device of block keeps its drawn mismatch in the run named kept: "all" keeps every
    device (every device of the split block when splitting one), "none" keeps no device."""
    if kept == "all":
        return not WITHIN or block.startswith(WITHIN + ":")
    return block == kept


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = folder / "split_header.spice"
    header.write_text(mismatch_header(os.environ["SIGNOFF_HEADER"]))
    os.environ["SIGNOFF_HEADER"] = str(header)

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "spice/gyrator_bpf.spice").read_text()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = subcircuits(netlist + stdcells.read_text())
    devices = mos_devices(cells, "gyrator_bpf")
    if WITHIN:
        # one device of the block at a time, the bit inverters together; the other blocks stay nominal
        devices = [(name, (f"{WITHIN}:bit_inverters" if re.fullmatch(r"xmi\d[pn]", name.split(".")[-2])
                           else f"{WITHIN}:{name.split('.')[-2]}") if block == WITHIN else block)
                   for name, block in devices]
        blocks = sorted({block for _, block in devices if block.startswith(WITHIN + ":")})
    else:
        blocks = sorted({block for _, block in devices})
    print(f"mos_devices = {len(devices)}")

    filter_deck, oscillation_deck, schedule = model.decks(STAIRCASE, CODES)

    results = {}
    for kept in KEEP or ["all"] + blocks + ["none"]:
        nominal = [name for name, block in devices if not keeps_mismatch(block, kept)]
        alters = "".join(f"alter @{name}[delvto] = 0\nalter @{name}[factuo] = 1\n" for name in nominal)
        label = kept.replace(":", "_")
        model.simulate(f"filter_{label}", filter_deck.replace(".control\n", ".control\n" + alters, 1), folder)
        for code in CODES:
            (folder / f"ac{code:02d}.txt").rename(folder / f"ac{code:02d}_{label}.txt")
        model.simulate(f"staircase_{label}", oscillation_deck.replace(".control\n", ".control\n" + alters, 1), folder)
        data = measure.read_wrdata(folder / "staircase.txt", columns=("time", "v(xdut.tp)", "v(xdut.tn)"))
        fosc = model_curves.staircase_frequencies(data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"], schedule,
                                                  model.SETTLE, model.GUARD)
        ratios = []
        for code in CODES:
            centre, _ = model_curves.peak_and_q(*model_curves.read_sweep(folder / f"ac{code:02d}_{label}.txt"))
            ratios.append(fosc[code] / centre)
        results[kept] = ratios
        print(f"{label}: " + ", ".join(f"ratio_{code} = {ratio:.5f}" for code, ratio in zip(CODES, ratios)),
              flush=True)

    base = results.get("none")
    for kept, ratios in results.items() if base else ():
        moves = ", ".join(f"{(ratio / reference - 1) * 100:+.3f} %" for ratio, reference in zip(ratios, base))
        print(f"moves_{kept} = {moves}")


if __name__ == "__main__":
    main()
