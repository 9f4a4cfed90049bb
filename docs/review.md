# pewlc review table

Each finding of the plan's design reviews, with the test or the recorded run that shows it closed,
or plainly open. "Schematic" means the xschem netlists of build/xschem with the kit's models; no
block is drawn yet. Commands run from the project's root.

## First review (design review of the architecture, R1 to R9)

REVIEW_R

## Second review of the plan (cases 1 to 5)

REVIEW_2
