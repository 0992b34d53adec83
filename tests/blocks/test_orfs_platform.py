"""platforms/kompa (ORFS PLATFORM=kompa): the committed dont_use list is what the cell registry
gives, every file the platform names exists, and the met4 straps stay inside the core.  (`make orfs` runs the flow itself: minutes.)"""
import os
import re

from kompa.blocks import orfs, flow
from kompa.verify import first_error


def test_dont_use_list_is_current():
    assert open(os.path.join(orfs.PLATFORM, "dont_use.mk")).read() == orfs.dont_use_text()


def test_platform_files_exist():
    text = open(os.path.join(orfs.PLATFORM, "config.mk")).read()
    names = re.findall(r"\$\(PLATFORM_DIR\)/([\w./]+)", text)
    assert names
    for n in names:
        assert os.path.exists(os.path.join(orfs.PLATFORM, n)), n
    for n in re.findall(r"\$\(KOMPA_ROOT\)/(lib/[\w./]+)", text):
        assert os.path.exists(os.path.join(flow.ROOT, n)), n
    for d in os.listdir(os.path.join(orfs.PLATFORM, "designs")):
        cfg = open(os.path.join(orfs.PLATFORM, "designs", d, "config.mk")).read()
        assert "PLATFORM    = kompa" in cfg and f"DESIGN_NAME = {d}" in cfg


def test_cts_buffers_are_our_clock_buffers():
    text = open(os.path.join(orfs.PLATFORM, "config.mk")).read()
    listed = re.search(r"^export CTS_BUF_LIST \??= (.*)$", text, re.M).group(1).split()
    assert sorted(listed) == sorted(flow.library("kompa").clock_buffers())
    for m in ("cells_latch.v", "cells_clkgate.v"):
        used = set(re.findall(r"^\s*(kompa__\w+)\s", open(os.path.join(orfs.PLATFORM, m)).read(), re.M))
        assert used and used <= set(flow.library("kompa").cells), (m, used)


def _followpin_width(text):
    return float(re.search(r"-layer \{met1\} -width \{([\d.]+)\} -followpins", text).group(1))


def test_met1_followpins_as_wide_as_the_cell_rails():
    """ORFS puts the fill cells in after detailed routing (5_3_fillcell), so between cells its router
    sees only the followpins: narrower than the cells' rails, it routes met1 on the track next to a
    rail, which the fill cells' rails then come within met1.2 of (ORFS gcd: 0.48 um followpins,
    Magic 18 / KLayout 3 errors)."""
    from kompa import tech
    text = open(os.path.join(orfs.PLATFORM, "pdn.tcl")).read()
    assert _followpin_width(text) == tech.RAIL_WIDTH
    planted = re.sub(r"(-layer \{met1\} -width \{)[\d.]+", r"\g<1>0.48", text)
    assert _followpin_width(planted) == 0.48 != tech.RAIL_WIDTH


def _straps(widths, keep):
    """kompa_straps (platforms/kompa/straps.tcl) under tclsh for each core width."""
    import shutil
    import subprocess
    assert shutil.which("tclsh"), "tclsh missing"
    script = f"source {os.path.join(orfs.PLATFORM, 'straps.tcl')}\n" + "".join(
        f"puts [kompa_straps {w} 27.14 1.6 {keep}]\n" for w in widths)
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout
    return [tuple(float(x) for x in l.split()) for l in out.splitlines()]


def test_met4_straps_stay_inside_the_core():
    """pdngen puts a strap every half pitch from the offset while the strap starts inside the core;
    with the kit platform's offset (13.57) the last strap of ORFS secded's core (68.54 um) hung
    0.11 um over the core edge and its via stack's met3 came 0.225 um from three I/O pins.  Every
    strap, and its met3, now stays m3.2 inside the core, at any core width."""
    from kompa import tech
    keep = tech.RULES["m3.2"]
    widths = [round(2.2 + 0.46 * k, 3) for k in range(800)]
    for w, (offset, n) in zip(widths, _straps(widths, keep)):
        centres = []
        x = offset
        while x - 0.8 < w:              # pdngen: a strap wherever one starts inside the core
            centres.append(x)
            x += 27.14 / 2
        assert len(centres) == n, (w, offset, n, centres)
        assert centres[0] - 0.8 >= keep - 1e-9 and centres[-1] + 0.8 <= w - keep + 1e-9, (w, centres)


def test_a_failed_flow_names_its_error_line_not_a_warning_before_it():
    # the gcd run of issue 23's re-laid buffers stopped on GRT-0232; RSZ-0062 (a warning with
    # "Unable to" in it) came first in the log and was named instead
    log = ("[INFO RSZ-0040] Inserted 49 buffers.\n"
           "[WARNING RSZ-0062] Unable to repair all setup violations.\n"
           "[WARNING GRT-0704] Try reduce the layer adjustment from 20% to 18%\n"
           "[ERROR GRT-0232] Routing congestion too high. Check the congestion heatmap in the GUI.\n"
           "Error: global_route.tcl, 121 GRT-0232\n")
    assert first_error(log) == "[ERROR GRT-0232] Routing congestion too high. Check the congestion heatmap in the GUI."
    # no [ERROR line: the generic first error line, as before
    assert first_error("step 1\nmake: *** [Makefile:549: do-5_1_grt] Error 1\nlast\n") == \
        "make: *** [Makefile:549: do-5_1_grt] Error 1"
