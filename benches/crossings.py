#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib

BENCHES = ["ac", "step", "zero", "transfer", "prbs", "loop"]
CORNERS = ["ff_hot_low_wcs", "ff_hot_low_bcs", "ss_cold_low_bcs", "ff_cold_high_wcs",
           "ss_hot_high_wcs", "tt_hot_low_wcs", "ff_hot_high_wcs"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(Exception):
    pass


# LIMITS

def load_rows(path):
    """Every [[spec]] row of a configuration and the files that it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    rows = []
    if "include" in config:
        rows += load_rows(config["include"])
    for row in config.get("spec", []):
        if "figure" not in row or ("min" not in row and "max" not in row):
            raise CrossingError(f"{path}: row {row.get('name', '?')} has no figure or limit")
        rows.append(row)
    return rows


def judge(value, row):
    """'met' or 'MISS' for a value, or both ends of a spread, against a row's min and max."""
    low, high = value if isinstance(value, tuple) else (value, value)
    if "min" in row and low < row["min"]:
        return "MISS"
    if "max" in row and high > row["max"]:
        return "MISS"
    return "met"


def value_text(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


# FIGURES

def parse_figures(text, bench, corner):
    """The figures of one run from signoff sim's summary line 'BENCH CORNER: a=1, b=2..3'.

    A figure that the deck printed more than once comes as its spread, low..high.
    """
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{bench} at {corner}: expected one summary line, found {len(lines)}")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        match = re.fullmatch(rf"\s*(\w+)=({NUMBER})(?:\.\.({NUMBER}))?\s*", item)
        if not match:
            raise CrossingError(f"{bench} at {corner}: cannot read '{item.strip()}'")
        low = float(match.group(2))
        figures[f"{bench}.{match.group(1)}"] = low if match.group(3) is None else (low, float(match.group(3)))
    return figures


def simulate(config, bench, corner):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"{bench} at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_figures(result.stdout, bench, corner)


# TABLE

def table(results, rows):
    """RST table of every row whose figure a bench printed, at every crossing."""
    lines = []
    for corner, figures in results.items():
        for row in rows:
            if row["figure"] in figures:
                value = figures[row["figure"]]
                lines.append((corner, row["name"], value_text(value), limit_text(row),
                              row.get("unit", ""), judge(value, row) + (" (stretch)" if row.get("stretch") else "")))
    if not lines:
        raise CrossingError("no figure of any row was printed")
    header = ("Crossing", "Row", "Figure", "Limit", "Unit", "Status")
    widths = [max(len(item[column]) for item in lines + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Short benches at the crossings, against the rows' limits")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", default="build/crossings.rst")
    args = parser.parse_args()
    try:
        rows = load_rows(args.config)
        results = {}
        for corner in args.corners:
            results[corner] = {}
            for bench in args.benches:
                results[corner].update(simulate(args.config, bench, corner))
        text = table(results, rows)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    misses = text.count("MISS")
    print(f"{misses} figures miss their limits; table in {args.out}")


if __name__ == "__main__":
    main()
