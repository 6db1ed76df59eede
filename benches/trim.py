import sys

from doors import product, spice, trim


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    best, worst = trim.search(switch, folder, trim.search_header(header, folder), netlist)
    for code, value in worst.items():
        print(f"trim_rl_code{code}_db = {value:.3f}")
    print(f"trim_code = {best}")
    print(f"trim_rl_db = {worst[best]:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        sys.exit(f"trim: {err}")
