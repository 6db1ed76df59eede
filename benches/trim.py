import sys

from doors import fixture, spice, trim

TOP = str(fixture.TOP)


def main():
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    best, worst = trim.search(folder, trim.search_header(header, folder), netlist, TOP)
    for code, value in worst.items():
        print(f"trim_rl_code{code}_db = {value:.3f}")
    print(f"trim_code = {best}")
    print(f"trim_rl_db = {worst[best]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        sys.exit(f"trim: {err}")
