import sys
from pathlib import Path

from matplotlib.figure import Figure

from lowstack import channel

FIGURES = Path(__file__).resolve().parent.parent / "doc" / "figures"


def channel_loss(path=FIGURES / "channel_loss.png"):
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.subplots()
    for loss in channel.LOSSES_DB:
        line = channel.make_channel(loss)
        keep = (line.network.f > 0) & (line.network.f <= 20e9)
        label = f"{loss:.0f} dB channel ({line.length * 100:.0f} cm, {line.delay * 1e9:.2f} ns)"
        axes.plot(line.network.f[keep] / 1e9, line.network.s_db[keep, 1, 0], label=label)
    axes.axvline(channel.NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel insertion loss, pads excluded\ngenerated from lowstack/channel.py", fontsize=10)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


COMMANDS = {"channel": channel_loss}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        sys.exit(f"usage: python3 -m lowstack.figures {{{','.join(COMMANDS)}}}")
    print(COMMANDS[sys.argv[1]]())
