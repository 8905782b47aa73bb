# Plots

Every picture in doc/ is generated, by `make plots`.

| Picture | Generator | What it shows |
|---|---|---|
| core_layout.png | layout/plot.py, from build/gds/core.gds as layout/core.py draws it | The drawn core: the trim DAC's unit array at the top, the op-amp and switch rows below it, and the Metal4 spines that carry the ports on the left |
