"""Error model of the Cedrim doubler"""
