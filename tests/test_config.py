import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_converter_benches_list_every_controller_cell():
    allowed = [line.strip() for line in (ROOT / "rtl/cells.txt").read_text().split("\n") if line.strip() and not line.startswith("#")]
    config = tomllib.loads((ROOT / "signoff/jerrail.toml").read_text())
    for bench in config["bench"]:
        if "jerrail.converter" in bench.get("command", "") or "jerrail.trim" in bench.get("command", ""):
            kit = [cell for cell in bench["cell"] if cell.startswith("sky130_fd_sc_hd__")]
            assert sorted(kit) == sorted(allowed), bench["name"]
