# Tests of scripts/stage_op.py

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stage_op.py"


def listing_line(corner, offsets_mv, spread_mv=7.2):
    vcm = 1.2
    pairs = [("vdda_v", 1.8), ("vcm_v", vcm), ("inp_v", vcm), ("inn_v", vcm)]
    for stage, offset in enumerate(offsets_mv, start=1):
        pairs += [(f"o{stage}_cm_v", vcm + offset / 1000), (f"o{stage}_vcm_mv", offset)]
    pairs.append(("cm_spread_mv", spread_mv))
    pairs += [(f"tail{stage}_vds_v", 0.5 + stage / 100) for stage in range(1, 6)]
    return f"stage_op {corner}: " + ", ".join(f"{name}={value:g}" for name, value in pairs)


def write_listing(path, lines):
    path.write_text("\n".join(lines + ["Not a sign-off. Schematic of la_stage"]) + "\n")
    return path


def run(listing, page):
    result = subprocess.run([sys.executable, str(SCRIPT), str(listing), str(page)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_page_tables_and_farthest_stage(tmp_path):
    # print the farthest stage by magnitude, negative at one corner and positive at another
    listing = write_listing(tmp_path / "listing.txt", [
        listing_line("tt", [-2.8, 4.4, -1.8, -1.6, -1.7]),
        listing_line("ss_cold", [-9.5, 8.6, -1.8, -1.4, -1.4], spread_mv=18.1),
        listing_line("ff_hot", [-3.2, 0.2, -2.0, -2.0, 6.0], spread_mv=9.2),
    ])
    page = tmp_path / "page.rst"
    result = run(listing, page)
    assert result.returncode == 0
    text = page.read_text()
    assert "   * - O2\n     - 1.2044 (+4.4)\n" in text
    assert "     - 18.1 mV\n" in text
    assert "   * - 5\n     - 0.550\n     - 0.550\n     - 0.550\n" in text
    assert "The spread is within 20 mV at every corner." in text
    assert ("stage 2 at tt (+4.4 mV), stage 1 at ss_cold (-9.5 mV) and stage 5 at ff_hot (+6.0 mV)."
            in text)


def test_spread_above_budget_named(tmp_path):
    # name the corner whose spread is over 20 mV, in both orders of the corners
    for spreads, expected in (((7.0, 25.0, 3.0), "within 20 mV at tt and ff_hot, and above it at ss_cold (25.0 mV)"),
                              ((25.0, 7.0, 3.0), "within 20 mV at ss_cold and ff_hot, and above it at tt (25.0 mV)")):
        listing = write_listing(tmp_path / "listing.txt", [
            listing_line(corner, [1, 2, 3, 4, 5], spread_mv=spread)
            for corner, spread in zip(("tt", "ss_cold", "ff_hot"), spreads)
        ])
        page = tmp_path / "page.rst"
        assert run(listing, page).returncode == 0
        assert expected in page.read_text()


def test_missing_corner_fails(tmp_path):
    listing = write_listing(tmp_path / "listing.txt", [
        listing_line("tt", [1, 2, 3, 4, 5]),
        listing_line("ff_hot", [1, 2, 3, 4, 5]),
    ])
    page = tmp_path / "page.rst"
    result = run(listing, page)
    assert result.returncode != 0
    assert "no listing at ss_cold" in result.stderr
    assert not page.exists()


def test_missing_figure_fails(tmp_path):
    lines = [listing_line(corner, [1, 2, 3, 4, 5]) for corner in ("tt", "ss_cold", "ff_hot")]
    lines[2] = lines[2].replace(", tail3_vds_v=0.53", "")
    result = run(write_listing(tmp_path / "listing.txt", lines), tmp_path / "page.rst")
    assert result.returncode != 0
    assert "no figure tail3_vds_v at ff_hot" in result.stderr


def test_garbled_value_fails(tmp_path):
    lines = [listing_line(corner, [1, 2, 3, 4, 5]) for corner in ("tt", "ss_cold", "ff_hot")]
    lines[0] = lines[0].replace("vcm_v=1.2,", "vcm_v=1.2x,")
    result = run(write_listing(tmp_path / "listing.txt", lines), tmp_path / "page.rst")
    assert result.returncode != 0
    assert "garbled value '1.2x' for vcm_v at tt" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.txt", tmp_path / "page.rst")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
