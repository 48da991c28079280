# ==============================================================================
# test_devices.py             Device types allowed in each analog block
# ==============================================================================

import pathlib

import pytest

ANALOG = pathlib.Path(__file__).resolve().parent.parent / "analog"

# the specification keeps nfet_01v8_lvt to where the ring or prescaler needs speed
LVT_NFET     = "sky130_fd_pr__nfet_01v8_lvt"
LVT_BLOCKS   = {"vco.sp", "prescaler.sp"}
BLOCK_FILES  = {"bias.sp", "chargepump.sp", "loopfilter.sp", "pfd.sp", "pll.sp",
                "prescaler.sp", "refbuf.sp", "swallow.sp", "vco.sp"}


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def device_lines(text):
    """Each element line of a SPICE netlist, continuations joined, comments cut."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def devices_of_type(text, model):
    """Names of the elements whose model is model, in netlist order."""
    found = []
    for line in device_lines(text):
        words = line.lower().split()
        if model.lower() in words:
            found.append(words[0])
    return found


def lvt_nfets_by_file(folder):
    """lvt nfets of every netlist in folder, keyed by file name."""
    files = sorted(pathlib.Path(folder).glob("*.sp"))
    if not files:
        raise FileNotFoundError(f"no netlist in {folder}")
    return {path.name: devices_of_type(path.read_text(), LVT_NFET) for path in files}


# ------------------------------------------------------------------------------
# Reader on known netlists
# ------------------------------------------------------------------------------

def test_device_lines_join_continuations_and_cut_comments():
    text = ("* title\n.subckt a x y\nXM1 d g s b\n+ sky130_fd_pr__nfet_01v8 w=1 $ note\n"
            "R1 x y 1k\n.ends a\n")
    assert device_lines(text) == ["XM1 d g s b sky130_fd_pr__nfet_01v8 w=1", "R1 x y 1k"]


def test_continuation_with_nothing_before_it_is_refused():
    with pytest.raises(ValueError):
        device_lines("+ sky130_fd_pr__nfet_01v8_lvt w=1\n")


def test_lvt_nfet_found_on_a_device_line_in_any_case():
    text = ("XMa d g s b sky130_fd_pr__nfet_01v8 w=1\n"
            "XMb d g s b SKY130_FD_PR__NFET_01V8_LVT w=1\n"
            "XMc d g s\n+ b sky130_fd_pr__nfet_01v8_lvt w=2\n")
    assert devices_of_type(text, LVT_NFET) == ["xmb", "xmc"]


def test_lvt_nfet_in_comments_and_other_types_is_not_counted():
    text = ("* sky130_fd_pr__nfet_01v8_lvt would be faster here\n"
            "XMa d g s b sky130_fd_pr__nfet_01v8 w=1 $ not sky130_fd_pr__nfet_01v8_lvt\n"
            "XMb d g s b sky130_fd_pr__pfet_01v8_lvt w=1\n")
    assert devices_of_type(text, LVT_NFET) == []


def test_a_folder_with_no_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lvt_nfets_by_file(tmp_path)


# ------------------------------------------------------------------------------
# The blocks
# ------------------------------------------------------------------------------

def test_every_block_netlist_is_read():
    assert BLOCK_FILES <= set(lvt_nfets_by_file(ANALOG))


def test_lvt_nfets_only_in_the_ring_and_the_prescaler():
    found = {name: devices for name, devices in lvt_nfets_by_file(ANALOG).items()
             if devices and name not in LVT_BLOCKS}
    assert found == {}


def test_the_ring_and_the_prescaler_are_read_for_lvt_nfets():
    found = lvt_nfets_by_file(ANALOG)
    assert found["vco.sp"] and found["prescaler.sp"]
