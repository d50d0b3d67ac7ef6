"""OPTRA characteriser"""
