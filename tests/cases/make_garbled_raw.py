"""Writes the garbled raw files of the reader tests beside the ngspice files that rc_raw.cir made."""
from pathlib import Path

HERE = Path(__file__).resolve().parent


def source(folder, name):
    return (folder / name).read_bytes()


def replace_once(data, old, new):
    if data.count(old) < 1:
        raise SystemExit(f"{old!r} not found, regenerate the ngspice files first")
    return data.replace(old, new, 1)


def main(folder=HERE):
    folder = Path(folder)
    ac_binary = source(folder, "rc_ac_binary.raw")
    ac_ascii = source(folder, "rc_ac_ascii.raw")
    noise_binary = source(folder, "rc_noise_binary.raw")

    garbled = {
        # TRUNCATED
        "garbled_binary_truncated.raw": ac_binary[:-100],
        "garbled_ascii_truncated.raw": ac_ascii[:len(ac_ascii) * 3 // 5],
        "garbled_header_only.raw": ac_binary[:ac_binary.index(b"Binary:\n") + 8],
        "garbled_empty.raw": b"",

        # WRONG COUNTS
        "garbled_binary_points_high.raw": replace_once(ac_binary, b"No. Points: 41", b"No. Points: 42"),
        "garbled_binary_points_low.raw": replace_once(ac_binary, b"No. Points: 41", b"No. Points: 40"),
        "garbled_ascii_variables_high.raw": replace_once(ac_ascii, b"No. Variables: 3", b"No. Variables: 4"),
        "garbled_ascii_points_low.raw": replace_once(ac_ascii, b"No. Points: 41", b"No. Points: 40"),

        # CORRUPT TEXT
        "garbled_ascii_value.raw": replace_once(ac_ascii, b"e-01,", b"e-0x,"),
        "garbled_second_plot_header.raw": noise_binary[:noise_binary.rindex(b"Binary:")]
        + b"Bimary:" + noise_binary[noise_binary.rindex(b"Binary:") + 7:],
        "garbled_binary_tail.raw": ac_binary + b"\x00\x17junk\n",
    }
    for name, data in garbled.items():
        (folder / name).write_bytes(data)

    # VALID, TWO PLOTS SHARING NAMES
    (folder / "rc_ac_twice.raw").write_bytes(ac_binary + ac_ascii)


if __name__ == "__main__":
    main()
