import argparse
import csv
import os
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLUMNS = ["group", "devices", "before_sigma_pct", "after_sigma_pct"]


class BudgetError(Exception):
    pass


def read_budget(path):
    """Rows of one corner's mismatch budget, in the order the model wrote them."""
    if not os.path.isfile(path):
        raise BudgetError(f"missing file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise BudgetError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                before, after = float(row["before_sigma_pct"]), float(row["after_sigma_pct"])
            except (TypeError, ValueError):
                raise BudgetError(f"{path}:{line}: not a number") from None
            if before < 0 or after < 0 or not row["group"] or not row["devices"]:
                raise BudgetError(f"{path}:{line}: empty group or negative share")
            rows.append((row["group"], row["devices"], before, after))
    if not rows:
        raise BudgetError(f"{path}: no rows")
    return rows


def table(budgets):
    """One markdown table of every corner's shares; the groups and sizes must agree."""
    first = budgets[0][1]
    for corner, rows in budgets[1:]:
        if [row[:2] for row in rows] != [row[:2] for row in first]:
            raise BudgetError(f"{corner}: groups or devices differ from {budgets[0][0]}")
    corners = [corner for corner, _ in budgets]
    lines = ["| Group | Devices | " + " | ".join(f"before, {c}" for c in corners) + " | "
             + " | ".join(f"after, {c}" for c in corners) + " |",
             "|---|---|" + "---|" * (2 * len(corners))]
    for k, (group, devices, _, _) in enumerate(first):
        before = [f"{rows[k][2]:.2f}" for _, rows in budgets]
        after = [f"{rows[k][3]:.2f}" for _, rows in budgets]
        lines.append(f"| {group} | {devices} | " + " | ".join(before) + " | " + " | ".join(after) + " |")
    totals = [sum(row[3] ** 2 for row in rows) ** 0.5 for _, rows in budgets]
    totals_before = [sum(row[2] ** 2 for row in rows) ** 0.5 for _, rows in budgets]
    lines.append("| root sum of squares | | " + " | ".join(f"{t:.2f}" for t in totals_before) + " | "
                 + " | ".join(f"{t:.2f}" for t in totals) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's mismatch budget at each corner as one table.")
    parser.add_argument("--run", default="build/signoff/putratio")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    try:
        budgets = [(corner, read_budget(os.path.join(args.run, "spec", "model", corner, "mismatch_budget.csv")))
                   for corner in args.corners.split(",")]
        print(table(budgets))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
