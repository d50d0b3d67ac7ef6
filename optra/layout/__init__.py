"""OPTRA layout generator"""
