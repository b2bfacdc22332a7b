from pathlib import Path

import numpy as np

QUANTITIES = ["id_w", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "csb_w", "gmb_gm",
              "vgs", "vth", "vdsat", "sid_w", "sfl_w", "gamma"]


class TableLookupError(Exception):
    pass


class Tables:
    def __init__(self, arrays):
        self.gm_id = np.asarray(arrays["gm_id"], dtype=float)
        self.lengths = {}
        self.data = {}
        for key in arrays:
            parts = key.split("/")
            if parts[0] == "lengths":
                self.lengths[parts[1]] = np.asarray(arrays[key], dtype=float)
            elif len(parts) == 3:
                self.data[tuple(parts)] = np.asarray(arrays[key], dtype=float)
        if not self.lengths:
            raise TableLookupError("table file holds no devices")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise TableLookupError(f"gm/ID tables {path} not found (run make tables)")
        with np.load(path) as arrays:
            return cls({key: arrays[key] for key in arrays.files})

    def _row(self, device, corner, name):
        key = (device, corner, name)
        if key not in self.data:
            raise TableLookupError(f"no table {name} for {device} at {corner}")
        return self.data[key]

    def _length_weights(self, device, length):
        lengths = self.lengths.get(device)
        if lengths is None:
            raise TableLookupError(f"no tables for device {device}")
        if not lengths[0] * (1 - 1e-9) <= length <= lengths[-1] * (1 + 1e-9):
            raise TableLookupError(f"{device} L {length} um outside the tables "
                               f"({lengths[0]} to {lengths[-1]} um)")
        position = np.interp(np.log(length), np.log(lengths), np.arange(len(lengths)))
        low = int(np.floor(position))
        high = min(low + 1, len(lengths) - 1)
        return low, high, position - low

    def at_gmid(self, device, corner, length, gmid):
        low, high, fraction = self._length_weights(device, length)
        result = {"gm_id": float(gmid)}
        for name in QUANTITIES:
            table = self._row(device, corner, name)
            values = [np.interp(gmid, self.gm_id, table[i], left=np.nan, right=np.nan)
                      for i in (low, high)]
            value = (1 - fraction) * values[0] + fraction * values[1]
            if not np.isfinite(value):
                raise TableLookupError(f"{device} at {corner}, L {length} um: gm/ID {gmid:.2f} "
                                   "outside the tables")
            result[name] = float(value)
        return result

    def at_density(self, device, corner, length, id_w):
        """Quantities at a drain current per width (A/m), for a device whose size is fixed."""
        if not id_w > 0:
            raise TableLookupError(f"{device} at {corner}: current density {id_w} not positive")
        low, high, fraction = self._length_weights(device, length)
        result = {name: 0.0 for name in QUANTITIES}
        result["gm_id"] = 0.0
        for index, weight in ((low, 1 - fraction), (high, fraction)):
            density = self._row(device, corner, "id_w")[index]
            valid = np.isfinite(density)
            logs = np.log(density[valid])
            order = np.argsort(logs)
            target = np.log(id_w)
            if not logs[order][0] <= target <= logs[order][-1]:
                raise TableLookupError(f"{device} at {corner}, L {length} um: current density "
                                   f"{id_w:.4g} A/m outside the tables")
            for name in QUANTITIES + ["gm_id"]:
                values = self.gm_id[valid] if name == "gm_id" else self._row(device, corner, name)[index][valid]
                result[name] += weight * float(np.interp(target, logs[order], values[order]))
        return result

    def max_gmid(self, device, corner, length):
        low, high, _ = self._length_weights(device, length)
        density = self._row(device, corner, "id_w")
        return float(min(self.gm_id[np.isfinite(density[i])].max() for i in (low, high)))
