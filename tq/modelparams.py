from pathlib import Path


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *items = line.split()
        if not items:
            raise ValueError(f"{path}:{number}: {name} has no value")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a list of numbers") from None
        values[name] = numbers[0] if len(numbers) == 1 else numbers
    return values


def write(path, values, comments=()):
    lines = [f"# {text}" for text in comments]
    for name, value in values.items():
        items = value if isinstance(value, (list, tuple)) else [value]
        lines.append(name + " " + " ".join(f"{float(item):.9g}" for item in items))
    Path(path).write_text("\n".join(lines) + "\n")
