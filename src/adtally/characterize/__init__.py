"""Own characterisation: ngspice decks, a worker pool and the Liberty writer"""
