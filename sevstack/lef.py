"""LEF abstract of a drawn cell."""

from .route import METAL_NAMES


def abstract(cell, bbox, ports, directions):
    """bbox and port boxes in nm; directions: {port: 'INPUT', 'OUTPUT', 'INOUT'}."""
    x1, y1, x2, y2 = bbox

    def um(value):
        return f"{value / 1000:.3f}"

    def rect(box):
        return f'{um(box[0] - x1)} {um(box[1] - y1)} {um(box[2] - x1)} {um(box[3] - y1)}'

    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             f'MACRO {cell}', '  CLASS BLOCK ;', '  ORIGIN 0 0 ;',
             f'  FOREIGN {cell} {um(-x1)} {um(-y1)} ;',
             f'  SIZE {um(x2 - x1)} BY {um(y2 - y1)} ;']
    for name in sorted(ports):
        layer, box = ports[name]
        use = 'POWER' if directions.get(name) == 'POWER' else 'SIGNAL'
        direction = 'INOUT' if use == 'POWER' else directions.get(name, 'INOUT')
        lines += [f'  PIN {name}', f'    DIRECTION {direction} ;', f'    USE {use} ;', '    PORT',
                  f'      LAYER {METAL_NAMES[layer]} ;', f'        RECT {rect(box)} ;', '    END', f'  END {name}']
    lines.append('  OBS')
    for layer in sorted(METAL_NAMES.values()):
        lines += [f'    LAYER {layer} ;', f'      RECT {rect(bbox)} ;']
    lines += ['  END', f'END {cell}', '', 'END LIBRARY']
    return '\n'.join(lines) + '\n'
