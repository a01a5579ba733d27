import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, names, kinds, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.data = data

    @property
    def complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return _key(name) in self._index()

    def _index(self):
        index = {}
        for position, name in enumerate(self.names):
            index.setdefault(_key(name), []).append(position)
        return index

    def vector(self, name):
        found = self._index().get(_key(name), [])
        if not found:
            raise RawError(f"vector {name!r} not in plot {self.name!r} (has {', '.join(self.names)})")
        if len(found) > 1:
            same = ", ".join(self.names[i] for i in found)
            raise RawError(f"vector {name!r} is ambiguous in plot {self.name!r} ({same})")
        return self.data[:, found[0]]

    def __getitem__(self, name):
        return self.vector(name)

    @property
    def points(self):
        return self.data.shape[0]


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


def _header(blob, start, origin):
    fields = {}
    variables = []
    position = start
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{origin}: header at byte {start} ends before 'Binary:'")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:"):
            return fields, variables, position
        if line.startswith("Values:"):
            raise RawError(f"{origin}: ascii raw file; the decks write binary (set filetype=binary)")
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{origin}: garbled variable line {line!r}")
            variables.append((parts[1], parts[2]))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        in_variables = False
        fields[key.strip()] = value.strip()


def read(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    return parse(blob, str(path))


def parse(blob, origin="<raw>"):
    plots = []
    position = 0
    while position < len(blob):
        if not blob.startswith(b"Title:", position):
            raise RawError(f"{origin}: expected 'Title:' at byte {position}")
        fields, variables, position = _header(blob, position, origin)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            flags = fields["Flags"].split()
            name = fields["Plotname"]
        except (KeyError, ValueError) as error:
            raise RawError(f"{origin}: header field missing or garbled ({error})") from None
        if count < 1 or points < 0:
            raise RawError(f"{origin}: plot {name!r} declares {count} variables and {points} points")
        if len(variables) != count:
            raise RawError(f"{origin}: {len(variables)} variables listed, {count} declared")
        width = 2 if "complex" in flags else 1
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawError(f"{origin}: plot {name!r} truncated ({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        if width == 2:
            values = values.view("<c16")
        data = values.reshape(points, count).copy()
        plots.append(Plot(fields.get("Title", ""), name, flags,
                          [v[0] for v in variables], [v[1] for v in variables], data))
    if not plots:
        raise RawError(f"{origin}: no plot")
    return plots
