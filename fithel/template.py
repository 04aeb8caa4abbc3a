import tomllib
from dataclasses import dataclass
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "template" / "fithel11t.toml"


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    values: dict
    layers: dict

    def __getattr__(self, name):
        section, _, key = name.partition("_")
        try:
            return self.values[section][key]
        except KeyError:
            raise AttributeError(name) from None

    def track(self, k):
        return self.row_metal1_offset + k * self.row_metal1_pitch

    def signal_tracks(self):
        # tracks 0 and the last lie under the rails
        return range(1, self.row_height // self.row_metal1_pitch)

    def metal2_track(self, j):
        return self.row_metal2_offset + j * self.row_metal2_pitch

    def band(self, kind):
        # the tallest Activ of one finger, between its row edge and the gate-pad tracks
        if kind == "n":
            return self.nmos_activ_top_max - self.nmos_activ_bottom
        return self.pmos_activ_top - self.pmos_activ_bottom_min


def load(path=PATH):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    values = {}
    for section, table in data.items():
        if section in ("site", "layers"):
            continue
        values[section] = {}
        for key, value in table.items():
            if isinstance(value, float) and not key.endswith("area"):
                value = int(round(value * 1000))
            values[section][key] = value
    values["site"] = dict(data["site"])
    layers = {key: tuple(pair) for key, pair in data["layers"].items()}
    return Template(values, layers)
