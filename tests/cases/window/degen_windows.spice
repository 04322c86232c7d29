* degeneration array, windows only
* code window: tt typ 3 to 6
* code window: ss high 2 to 7
* code window: ss low 9 to 13
* code window: ff low 4 to 9
* code window: ff high 0 to 4
.subckt lna_degen src vss en trim0 trim1 trim2 trim3
.ends lna_degen
