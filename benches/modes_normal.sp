* Normal operation: EN high and SETTLE low, through 1k from the rails
RMODE_EN vddb en 1k
RMODE_SETTLE 0 settle 1k
