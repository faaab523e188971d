* model card reached from models.lib
.model dsmall d is=1e-15
