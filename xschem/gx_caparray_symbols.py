"""Writes gx_caparray.sym (two capacitors), gx_caparray3.sym (three) and gx_caparray4.sym (four) beside this file."""
from pathlib import Path

HERE = Path(__file__).resolve().parent


def symbol(count, cell):
    left = -30 * count + 30
    lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
             'K {type=subcircuit', 'format="@name @pinlist @cell"',
             f'template="name=X1 cell={cell}"', 'spice_primitive=true',
             'generator=xschem/gx_caparray_symbols.py}', 'V {}', 'S {}', 'E {}']
    pins, texts = [], []

    # ONE PLATE PAIR FOR EACH CAPACITOR
    for k in range(1, count + 1):
        x = left + 60 * (k - 1)
        lines += [f'L 4 {x - 15} -5 {x + 15} -5 {{}}', f'L 4 {x - 15} 5 {x + 15} 5 {{}}',
                  f'L 4 {x} -50 {x} -5 {{}}', f'L 4 {x} 5 {x} 50 {{}}']
        pins += [f'B 5 {x - 2.5} -52.5 {x + 2.5} -47.5 {{name=TOP{k} dir=inout}}',
                 f'B 5 {x - 2.5} 47.5 {x + 2.5} 52.5 {{name=BOT{k} dir=inout}}']
        texts += [f'T {{TOP{k}}} {x + 5} -45 0 0 0.15 0.15 {{}}',
                  f'T {{BOT{k}}} {x + 5} 35 0 0 0.15 0.15 {{}}']

    # DUMMY PLATES AND RING
    right = left + 60 * (count - 1) + 40
    lines += [f'L 4 {right} -10 {right} 10 {{}}', f'L 4 {right} 10 {right + 20} 10 {{}}']
    pins.append(f'B 5 {right + 17.5} 7.5 {right + 22.5} 12.5 {{name=B dir=inout}}')
    texts += [f'T {{B}} {right + 25} 0 0 0 0.15 0.15 {{}}',
              f'T {{@name}} {left - 30} -70 0 0 0.2 0.2 {{}}',
              f'T {{@cell}} {left - 30} 55 0 0 0.2 0.2 {{}}']
    return "\n".join(lines + pins + texts) + "\n"


if __name__ == "__main__":
    (HERE / "gx_caparray.sym").write_text(symbol(2, "gx_caparray"))
    (HERE / "gx_caparray3.sym").write_text(symbol(3, "gx_caparray3"))
    (HERE / "gx_caparray4.sym").write_text(symbol(4, "gx_caparray4"))
