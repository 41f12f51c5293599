import sys

from benches import measure, testbench
from hydracell import model, trim


def figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def run(bench, main):
    """Run a bench's main, turning a refused measurement or a failed simulation into a non-zero exit."""
    try:
        main()
    except (measure.MeasurementError, model.ModelError, testbench.SimulationError, trim.TrimError) as error:
        sys.exit(f"{bench}: {error}")


def list_table(caption, header, rows):
    """A reStructuredText list-table with one header row."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"
