* forvref test kit: no resistors
