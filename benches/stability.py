import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sanquil.measure import MeasureError
from sanquil.netlist import flat_devices, probed_core, require_nets
from sanquil.spice import Corner, run_deck

HERE = Path(__file__).resolve().parent
DECKS = {
    "stability_ca.sp": ("ca_dm_pm_deg", "ca_cm_pm_deg"),
    "stability_lpf.sp": ("lpf_dm_pm_deg", "lpf_cm_pm_deg"),
}


def main():
    corner = Corner.from_environment()
    folder = corner.folder / "stability_ca"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    require_nets(flat_devices(netlist, "ca_core")[1], "cmc")
    (folder / "ca_core_probed.spice").write_text(probed_core(netlist))
    for deck, wanted in DECKS.items():
        figures = dict(run_deck(corner, HERE / deck))
        for name in wanted:
            if name not in figures:
                raise MeasureError(f"{deck} printed no {name}")
            print(f"{name} = {figures[name]:.3f}")
        for name, value in figures.items():
            if name.endswith("_hz") and name not in wanted:
                print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
