* Junction areas and perimeters

* drain or source of its own, nfin fins wide and 34 nm long
.func junction_area(fins) {fins*27n*34n}
.func junction_perimeter(fins) {fins*27n+2*34n}

* half of a diffusion shared with the next device of a series stack
.func shared_junction_area(fins) {fins*27n*34n/2}
.func shared_junction_perimeter(fins) {34n}
