"""The figures of a cell's report (reports/NAME.md) beside its kit cell, as
{key: {"ours", "kit", "sense"}}: every table row with a figure column, keyed by its corner,
load and arc where the table has them, and its figure. Area rows are left out (a layout
change may move a cell's width in SITEs; the closing note reports it). sense says which way
a figure gets worse (flow/gates.py no_worse_than_before)."""
import re

# Figure name (the report's wording, up to its unit) -> which way is worse.
SENSES = (
    (r"^gain", "one"),
    (r"^output level", "level"),
    (r"^(right sign|monotonic|stuck output)", "same"),
    (r"^(tpLH|tpHL|energy|peak I|Cin|output resistance|leakage|minimum pulse|REF->UP|FB->DN|dead zone)", "max"),
)


def sense_of(figure: str) -> str:
    for pattern, sense in SENSES:
        if re.search(pattern, figure):
            return sense
    raise ValueError(f"report figure '{figure}': no sense known (add it to SENSES)")


def value(text: str):
    """A table cell: a number (its first), or a yes/no verdict."""
    t = text.strip()
    if t in ("yes", "no"):
        return t
    m = re.match(r"-?[\d.]+", t)
    if not m:
        raise ValueError(f"table cell '{text}': neither a number nor yes/no")
    return float(m.group(0))


def report_figures(text: str, cell: str) -> dict:
    out = {}
    header = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cols
            continue
        if all(re.fullmatch(r"-+", c) for c in cols) or "figure" not in header:
            continue
        row = dict(zip(header, cols))
        ours_col = cell if cell in row else "ours"
        kit_col = next(h for h in header if h.startswith("sg13g2_") or h.startswith("kit"))
        key = ".".join(row[k] for k in ("corner", "load", "arc", "figure") if k in row)
        out[key] = {"ours": value(row[ours_col]), "kit": value(row[kit_col]), "sense": sense_of(row["figure"])}
    return out
