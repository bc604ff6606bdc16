"""eurus-driver measurement code"""
